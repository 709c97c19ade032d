* ==============================================================================
* xor2_x1.spice                    survey input: Y = A ^ B, a NOR2 into an AOI21
* ==============================================================================
.subckt xor2_x1 A B Y VDD VSS

* nor
XMN1 nr A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMN2 nr B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 q1 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMP2 nr B q1  VDD sg13_lv_pmos w=1.00u l=0.13u

* and-or-invert
XMN3 Y  A  n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n1 B  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y  nr VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 p1 A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 p1 B  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y  nr p1  VDD sg13_lv_pmos w=1.12u l=0.13u
.ends xor2_x1
