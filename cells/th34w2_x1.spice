* ==============================================================================
* th34w2_x1.spice                  static TH34W2 threshold gate, x1 drive
* ==============================================================================
* Y goes to DATA when the weight of the DATA inputs reaches 3, A weighing 2
* (AB + AC + AD + BCD), and to NULL when all four are NULL; between the two
* it holds.
.subckt th34w2_x1 A B C D Y VDD VSS

* set: A (B + C + D) + B C D
XMN1 z  A n1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 n1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 n1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5 z  B n2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6 n2 C n3  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7 n3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* reset: !A !B !C !D
XMP1 z   A sp1 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 sp1 B sp2 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP3 sp2 C sp3 VDD sg13_lv_pmos w=1.24u l=0.13u
XMP4 sp3 D VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* hold DATA: Y and any input DATA
XMN8  z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN9  hn A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 hn B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN11 hn C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN12 hn D VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and the set function false, (!A | !B!C!D) (!B | !C | !D) in PMOS
XMP5  z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6  hp A hq  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7  hp B hr  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP8  hr C hs  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP9  hs D hq  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP10 hq B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP11 hq C VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP12 hq D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN13 Y z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP13 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th34w2_x1
