* ==============================================================================
* th22_x2_balance.cir              rise and fall delay of th22_x2 at 1.2 V
* ==============================================================================
* Schematic netlist, typical corner, 25 C, 20 fF load, twice th22_x1's. A and B
* rise together (Y rises), then fall together (Y falls); delays are from the
* 50% input crossing to the 50% output crossing.

.param vdd=1.2 load=20f slew=50p

.lib cornerMOSlv.lib mos_tt
.include ../cells/th22_x2.spice
.option temp=25

VDD vdd 0 {vdd}
VSS vss 0 0
VH  h   0 {vdd}
VL  l   0 0
VIN a   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0)
X1  a a y vdd vss th22_x2
CL  y 0 {load}

.control
tran 1p 8n
meas tran rise_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
echo "th22_x2 rise_ps $&rise fall_ps $&fall"
quit
.endc
.end
