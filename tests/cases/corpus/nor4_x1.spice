* ==============================================================================
* nor4_x1.spice                    survey input: four-input NOR
* ==============================================================================
.subckt nor4_x1 A B C D Y VDD VSS
XMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 Y D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 p2 B p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 p3 C p2  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y  D p3  VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nor4_x1
