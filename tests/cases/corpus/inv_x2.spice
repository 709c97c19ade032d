* ==============================================================================
* inv_x2.spice                     survey input: inverter, two fingers
* ==============================================================================
.subckt inv_x2 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_x2
