* Wadlo analog top

* GATE_A1, GATE_A2 and GATE_PASS are one net in the product. The core keeps them apart so that
* benches can break the loop at the gate (Tian's probe) or measure each amplifier's output current.
.subckt wadlo_analog_core VIN VSS VOUT VREF IBIAS VDD_AON EN_A CAL FAST BLEED CRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_LV GATE_A1 GATE_A2 GATE_PASS
* control shifters
XLEN VDD_AON VIN VSS EN_A ENA_H ENAB_H wadlo_lsup
XLCAL VDD_AON VIN VSS CAL CAL_H CALB_H wadlo_lsup
XLFAST VDD_AON VIN VSS FAST FAST_H FASTB_H wadlo_lsup
XLBLEED VDD_AON VIN VSS BLEED BLEED_H BLEEDB_H wadlo_lsup
XLCRST VDD_AON VIN VSS CRST CRST_H CRSTB_H wadlo_lsup
XLT0 VDD_AON VIN VSS TRIM0 D0 D0B wadlo_lsup
XLT1 VDD_AON VIN VSS TRIM1 D1 D1B wadlo_lsup
XLT2 VDD_AON VIN VSS TRIM2 D2 D2B wadlo_lsup
XLT3 VDD_AON VIN VSS TRIM3 D3 D3B wadlo_lsup
XLT4 VDD_AON VIN VSS TRIM4 D4 D4B wadlo_lsup
XLCMP VIN VDD_AON VSS CMP CAL_H CMP_LV wadlo_lsdn

* bias
XBIAS VIN VSS IBIAS ENA_H ENAB_H IB_A1 IB_DAC IB_A2 IB_SS IB_PASS wadlo_bias

* accurate path
XA1 VIN VSS FB VREF SS GATE_A1 CMP TP TN CAL_H CALB_H FAST_H FASTB_H CRST_H CRSTB_H IB_A1 wadlo_a1
XDAC VIN VSS IB_DAC D0 D1 D2 D3 D4 D0B D1B D2B D3B D4B TP TN CAL_H CALB_H FAST_H FASTB_H
+ wadlo_trimdac
XSS VIN VSS IB_SS FB VOUT SS CAL_H CALB_H BLEED_H BLEEDB_H wadlo_softstart
XDIV VOUT FB VSS wadlo_divider

* fast path
XFILT VOUT VFILT VSS FAST_H FASTB_H wadlo_rcfilt
XA2 VIN VSS VOUT VFILT GATE_A2 CAL_H CALB_H IB_A2 wadlo_a2

* output stage, pulled up while CAL is high
XPASS VIN VSS GATE_PASS VOUT CALB_H IB_PASS BLEED_H wadlo_pass

* wire loads
XCVREF VREF VSS cparasitic c=100f
XCVFILT VFILT VSS cparasitic c=50f
.ends wadlo_analog_core

.subckt wadlo_analog VIN VSS VOUT VREF IBIAS VDD_AON EN_A CAL FAST BLEED CRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_LV
XCORE VIN VSS VOUT VREF IBIAS VDD_AON EN_A CAL FAST BLEED CRST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CMP_LV GATE GATE GATE wadlo_analog_core
.ends wadlo_analog
