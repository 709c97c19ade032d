* ==============================================================================
* nor3_x1.spice                    survey input: three-input NOR
* ==============================================================================
.subckt nor3_x1 A B C Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p2 B p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y  C p2  VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nor3_x1
