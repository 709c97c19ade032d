* ==============================================================================
* th22r_x1_balance.cir             rise and fall delay of th22r_x1 at 1.2 V
* ==============================================================================
* Schematic netlist, typical corner, 25 C, 10 fF load. With RST low, A and B
* rise together (Y rises) and fall together (Y falls). Then A and B rise
* again and RST rises while they are DATA (Y falls on reset). Delays are from
* the 50% input crossing to the 50% output crossing.

.param vdd=1.2 load=10f slew=50p

.lib cornerMOSlv.lib mos_tt
.include ../cells/th22r_x1.spice
.option temp=25

VDD vdd 0 {vdd}
VSS vss 0 0
VA  a   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0 7n 0 {7n+slew} {vdd})
VB  b   0 pwl(0 0 1n 0 {1n+slew} {vdd} 4n {vdd} {4n+slew} 0 7n 0 {7n+slew} {vdd})
VR  rst 0 pwl(0 0 10n 0 {10n+slew} {vdd})
X1  a b rst y vdd vss th22r_x1
CL  y 0 {load}

.control
tran 1p 14n
meas tran rise_ps trig v(a) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran fall_ps trig v(a) val=0.6 fall=1 targ v(y) val=0.6 fall=1
meas tran reset_ps trig v(rst) val=0.6 rise=1 targ v(y) val=0.6 fall=2
let rise = rise_ps * 1e12
let fall = fall_ps * 1e12
let reset = reset_ps * 1e12
echo "th22r_x1 rise_ps $&rise fall_ps $&fall reset_ps $&reset"
quit
.endc
.end
