* ==============================================================================
* th22s_x1_balance.cir             rise and fall delay of th22s_x1 at 1.2 V
* ==============================================================================
* Schematic netlist, typical corner, 25 C, 10 fF load. With SET low, A and B
* rise together (Y rises) and fall together (Y falls). Then SET rises while
* A and B are NULL (Y rises on set). Delays are from the 50% input crossing
* to the 50% output crossing.

.param vdd=1.2 load=10f slew=50p

.lib cornerMOSlv.lib mos_tt
.include ../cells/th22s_x1.spice
.option temp=25

VDD vdd 0 {vdd}
VSS vss 0 0
VA  a   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0)
VB  b   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0)
VS  set 0 pwl(0 0 10n 0 {10n+slew} {vdd})
X1  a b set y vdd vss th22s_x1
CL  y 0 {load}

.control
tran 1p 14n
meas tran rise_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran set_ps trig v(set) val=0.6 rise=1 targ v(y) val=0.6 rise=2
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
let set = set_ps * 1e12
echo "th22s_x1 rise_ps $&rise fall_ps $&fall set_ps $&set"
quit
.endc
.end
