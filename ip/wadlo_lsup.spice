* Up-shifter from VDD_AON to VIN
.subckt wadlo_lsup VDD_AON VIN VSS A Y YB

* input complement
XMP0 AB A VDD_AON VDD_AON sg13_lv_pmos w=1.0u l=0.13u   ; twice the NMOS for a centred trip
XMN0 AB A VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; minimum for the hv gate load

* pull-down pair
XMN1 NB A VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2      ; 1.08 V of gate drive beats the load at ss, cold
XMN2 NT AB VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2     ; matches XMN1

* cross-coupled load
XMP1 NB NT VIN VIN sg13_hv_pmos w=0.5u l=1.0u           ; long and narrow, weak against 3.6 V at ff
XMP2 NT NB VIN VIN sg13_hv_pmos w=0.5u l=1.0u           ; matches XMP1

* output buffers
XMP3 YI NT VIN VIN sg13_hv_pmos w=1.0u l=0.4u           ; small, light load on the latch
XMN3 YI NT VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP4 Y YI VIN VIN sg13_hv_pmos w=1.5u l=0.4u            ; 0.5 pF with edges of 4 to 12 ns
XMN4 Y YI VSS VSS sg13_hv_nmos w=0.8u l=0.45u
XMP5 YBI NB VIN VIN sg13_hv_pmos w=1.0u l=0.4u          ; as the Y side
XMN5 YBI NB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP6 YB YBI VIN VIN sg13_hv_pmos w=1.5u l=0.4u
XMN6 YB YBI VSS VSS sg13_hv_nmos w=0.8u l=0.45u

.ends
