* ==============================================================================
* th34w2_like.spice                26-device NCL-like gate for order timing
* ==============================================================================
.subckt th34w2_like A B C D Y VDD VSS

* set
XMN1  z  A s1  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2  s1 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3  s1 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4  s1 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN5  z  B s2  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN6  s2 C s3  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN7  s3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* reset
XMP1  z  A r1  VDD sg13_lv_pmos w=1.50u l=0.13u
XMP2  r1 B r2  VDD sg13_lv_pmos w=1.50u l=0.13u
XMP3  r2 C r3  VDD sg13_lv_pmos w=1.50u l=0.13u
XMP4  r3 D VDD VDD sg13_lv_pmos w=1.50u l=0.13u

* hold DATA
XMN8  z  Y h1  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN9  h1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN10 h1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN11 h1 C VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMN12 h1 D VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL
XMP5  z  Y g1  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6  g1 A g2  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7  g1 B g3  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP8  g3 C g4  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP9  g4 D g2  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP10 g2 B VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP11 g2 C VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP12 g2 D VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN13 Y  z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP13 Y  z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th34w2_like
