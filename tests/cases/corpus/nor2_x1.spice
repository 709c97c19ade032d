* ==============================================================================
* nor2_x1.spice                    survey input: two-input NOR
* ==============================================================================
.subckt nor2_x1 A B Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y  B p1  VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nor2_x1
