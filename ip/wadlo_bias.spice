* Wadlo bias mirror: one 1 uA sink a block, off while EN_A is low

.subckt wadlo_bias VIN VSS IBIAS EN_A EN_AB IB_A1 IB_DAC IB_A2 IB_SS IB_PASS
* VIN is not used: every output is an NMOS sink, and each block terminates it in its own PMOS diode.
* input diode, 1 uA at gm/ID about 12 (moderate inversion, L = 4 um for matching and rout)
XMD IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=4u ng=1

* gate line to the outputs, switched
XMS IBIAS EN_A NG VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMOFF NG EN_AB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XCNG NG VSS cparasitic c=100f

* outputs, one unit each
XMA1 IB_A1 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMDAC IB_DAC NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMA2 IB_A2 NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMSS IB_SS NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMPASS IB_PASS NG VSS VSS sg13_hv_nmos w=4u l=4u ng=1
.ends wadlo_bias
