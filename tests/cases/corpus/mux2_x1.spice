* ==============================================================================
* mux2_x1.spice                    survey input: Y = S ? A1 : A0, transmission gates
* ==============================================================================
.subckt mux2_x1 A0 A1 S Y VDD VSS

* select inverter
XMN1 sn S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XMP1 sn S VDD VDD sg13_lv_pmos w=0.84u l=0.13u

* transmission gates
XMN2 Y sn A0 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 Y S  A0 VDD sg13_lv_pmos w=1.12u l=0.13u
XMN3 Y S  A1 VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 Y sn A1 VDD sg13_lv_pmos w=1.12u l=0.13u
.ends mux2_x1
