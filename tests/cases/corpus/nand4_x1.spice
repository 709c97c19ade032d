* ==============================================================================
* nand4_x1.spice                   survey input: four-input NAND
* ==============================================================================
.subckt nand4_x1 A B C D Y VDD VSS
XMN1 Y  A n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n2 C n3  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP4 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nand4_x1
