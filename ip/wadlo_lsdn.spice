* Down-shifter from VIN to VDD_AON, gated by CAL
.subckt wadlo_lsdn VIN VDD_AON VSS A EN Y

* The cell runs on VDD_AON alone. Its VIN-level gates are thick oxide, so VIN is a port
* for the shifters' common order and is not connected inside.

* gating NAND, thick oxide on VDD_AON
XMP1 X A VDD_AON VDD_AON sg13_hv_pmos w=2.0u l=0.4u     ; only 1.08 V of gate drive when cold
XMP2 X EN VDD_AON VDD_AON sg13_hv_pmos w=2.0u l=0.4u    ; as XMP1
XMN1 X A STACK VSS sg13_hv_nmos w=1.0u l=0.45u          ; series pair, full VIN of gate drive
XMN2 STACK EN VSS VSS sg13_hv_nmos w=1.0u l=0.45u

* output inverter
XMP3 Y X VDD_AON VDD_AON sg13_lv_pmos w=1.0u l=0.13u    ; drives one sg13g2 input
XMN3 Y X VSS VSS sg13_lv_nmos w=0.5u l=0.13u

.ends
