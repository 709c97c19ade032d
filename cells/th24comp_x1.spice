* ==============================================================================
* th24comp_x1.spice                static TH24comp threshold gate, x1 drive
* ==============================================================================
* Y goes to DATA when one of A and B and one of C and D are DATA, and to NULL
* when all four are NULL; between the two it holds. It completes two
* dual-rail bits, A and B being the rails of one and C and D of the other.
.subckt th24comp_x1 A B C D Y VDD VSS

* set: (A + B) (C + D)
XMN1 z  A n1  VSS sg13_lv_nmos w=0.52u l=0.13u
XMN2 z  B n1  VSS sg13_lv_nmos w=0.52u l=0.13u
XMN3 n1 C VSS VSS sg13_lv_nmos w=0.52u l=0.13u
XMN4 n1 D VSS VSS sg13_lv_nmos w=0.52u l=0.13u

* reset: !A !B !C !D
XMP1 z   A sp1 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 sp1 B sp2 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP3 sp2 C sp3 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP4 sp3 D VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* hold DATA: Y and any input DATA
XMN5 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN6 hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN8 hn C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN9 hn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and the set function false, !A !B + !C !D in PMOS
XMP5 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 hp A hq  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 hq B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP8 hp C hr  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP9 hr D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN10 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th24comp_x1
