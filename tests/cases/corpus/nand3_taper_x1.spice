* ==============================================================================
* nand3_taper_x1.spice             survey input: nand3 with a tapered NMOS stack
* ==============================================================================
* The series NMOS narrow from the output down, so each shared junction
* joins two widths.
.subckt nand3_taper_x1 A B C Y VDD VSS
XMN1 Y  A n1  VSS sg13_lv_nmos w=0.64u l=0.13u
XMN2 n1 B n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n2 C VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP2 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMP3 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends nand3_taper_x1
