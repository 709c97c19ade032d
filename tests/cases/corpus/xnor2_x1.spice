* ==============================================================================
* xnor2_x1.spice                   survey input: Y = !(A ^ B), a NAND2 into an OAI21
* ==============================================================================
.subckt xnor2_x1 A B Y VDD VSS

* nand
XMN1 nd A q1  VSS sg13_lv_nmos w=0.55u l=0.13u
XMN2 q1 B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 nd A VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMP2 nd B VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* or-and-invert
XMN3 n1 A  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n1 B  VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 Y  nd n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 p1 A  VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y  B  p1  VDD sg13_lv_pmos w=1.12u l=0.13u
XMP5 Y  nd VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends xnor2_x1
