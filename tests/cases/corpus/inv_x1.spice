* ==============================================================================
* inv_x1.spice                     survey input: inverter, one finger
* ==============================================================================
.subckt inv_x1 A Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends inv_x1
