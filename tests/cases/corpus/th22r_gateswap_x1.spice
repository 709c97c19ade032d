* ==============================================================================
* th22r_gateswap_x1.spice          survey input: th22r_x1 with two gates moved
* ==============================================================================
* th22r_x1 with XMN7 on z in place of B and XMN8 on B in place of z, every
* other device as in the library cell. Its function is of no use; it is kept
* because the synthesiser once drew it with a Metal2 jog under M2.a.
.subckt th22r_gateswap_x1 A B RST Y VDD VSS

* reset inverter
XMN1 rn RST VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMP1 rn RST VDD VDD sg13_lv_pmos w=0.46u l=0.13u

* set: A B, cut by rn
XMN2 z  A sn  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN3 sn B sr  VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 sr rn VSS VSS sg13_lv_nmos w=0.74u l=0.13u

* reset: !A !B, and RST forcing
XMP2 z  A sp  VDD sg13_lv_pmos w=1.02u l=0.13u
XMP3 sp B VDD VDD sg13_lv_pmos w=1.02u l=0.13u
XMP4 z  rn VDD VDD sg13_lv_pmos w=0.52u l=0.13u

* hold DATA: Y and any input DATA, cut by rn
XMN5 z  Y hn  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN6 hn A sr  VSS sg13_lv_nmos w=0.30u l=0.13u
XMN7 hn z sr  VSS sg13_lv_nmos w=0.30u l=0.13u

* hold NULL: Y NULL and any input NULL
XMP5 z  Y hp  VDD sg13_lv_pmos w=0.30u l=0.13u
XMP6 hp A VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMP7 hp B VDD VDD sg13_lv_pmos w=0.30u l=0.13u

* output
XMN8 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP8 Y z VDD VDD sg13_lv_pmos w=1.12u l=0.13u

.ends th22r_gateswap_x1
