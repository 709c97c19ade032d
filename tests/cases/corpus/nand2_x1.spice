* ==============================================================================
* nand2_x1.spice                   survey input: two-input NAND
* ==============================================================================
.subckt nand2_x1 A B Y VDD VSS
XMN1 Y  A n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nand2_x1
