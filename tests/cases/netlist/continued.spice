* ==============================================================================
* continued.spice                  inverter written with continuation lines
* ==============================================================================
.subckt inv_x1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos
+ w=740n l=0.13u
XMP1 Y A VDD VDD
+ sg13_lv_pmos w=1.12e-6 l=130n
.ends inv_x1
.end
