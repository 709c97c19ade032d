* ==============================================================================
* oai222_x1_balance.cir            rise and fall delay of oai222_x1 at 1.2 V
* ==============================================================================
* Schematic netlist, typical corner, 25 C, 10 fF load. C1, at the foot of the NMOS
* stack, rises and falls with A1 and B1 high and A2, B2 and C2 low, so one
* path conducts in each network; delays are from the 50% input crossing to
* the 50% output crossing.

.param vdd=1.2 load=10f slew=50p

.lib cornerMOSlv.lib mos_tt
.include ../cells/oai222_x1.spice
.option temp=25

VDD vdd 0 {vdd}
VSS vss 0 0
VH  h   0 {vdd}
VL  l   0 0
VIN a   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0)
X1  h l h l a l y vdd vss oai222_x1
CL  y 0 {load}

.control
tran 1p 8n
meas tran rise_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1
meas tran fall_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
echo "oai222_x1 rise_ps $&rise fall_ps $&fall"
quit
.endc
.end
