* ==============================================================================
* th23_x1.spice                    static TH23 threshold gate, x1 drive
* ==============================================================================
* Y goes to DATA when two of A, B and C are DATA, and to NULL when all three
* are NULL; between the two it holds.
.subckt th23_x1 A B C Y VDD VSS

* set: AB + C (A + B)
XMN1 z  A n1  VSS sg13_lv_nmos w=0.52u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.52u l=0.13u
XMN3 z  C n2  VSS sg13_lv_nmos w=0.52u l=0.13u
XMN4 n2 A VSS VSS sg13_lv_nmos w=0.52u l=0.13u
XMN5 n2 B VSS VSS sg13_lv_nmos w=0.52u l=0.13u

* reset: !A !B !C
XMP1 z  A sp1 VDD sg13_lv_pmos w=1.20u l=0.13u
XMP2 sp1 B sp2 VDD sg13_lv_pmos w=1.20u l=0.13u
XMP3 sp2 C VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* hold DATA: Y and any input DATA
XMN6 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN8 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN9 hn C VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and the set function false, (C | !A!B) (!A | !B) in PMOS
XMP4 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP5 hp C hq  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 hp A hr  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 hr B hq  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP8 hq A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP9 hq B VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN10 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP10 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th23_x1
