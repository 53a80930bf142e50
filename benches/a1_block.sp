* a1_block: A1 open-loop gain in run mode

* The operating point is held by the regulator's loop in miniature: a small hv PMOS stands for
* the pass device and its rppd load for the divider, so OUT high lowers INP. The servo reaches INP
* through 7.4 MOhm of rhigh and 8 pF, and the gain is read as OUT over INP less INN, which holds
* whatever the servo does above its corner.

* supply, bias and reference
VVIN vin 0 {vdd}
IIB ib 0 1u
RIB ib 0 100meg
VREF ref_source 0 0.6 ac 1
RREF ref_source inn 10k
RSS vin ss 10k

* run-mode controls through the shifters' output resistance
VCAL cal_source 0 0
VCALB calb_source 0 {vdd}
VFAST fast_source 0 0
VFASTB fastb_source 0 {vdd}
VCRST crst_source 0 0
VCRSTB crstb_source 0 {vdd}
RCAL cal_source cal 1k
RCALB calb_source calb 1k
RFAST fast_source fast 1k
RFASTB fastb_source fastb 1k
RCRST crst_source crst 1k
RCRSTB crstb_source crstb 1k

* device under test, its output current read by VIOUT
XA1 vin 0 inp inn ss out_a1 cmp tp tn cal calb fast fastb crst crstb ib wadlo_a1
VIOUT out out_a1 0

* GATE equivalent: R_G, C_G and the 15 uA bias sink
XRG vin out vin rppd w=1u l=134u b=0
XCG out vin cap_cmim w=77u l=77u
IGBREF vin gb_ref 15u
XMGBD gb_ref gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1
XMGB out gb_ref 0 0 sg13_hv_nmos w=10u l=2u ng=1

* CMP into the down-shifter's input gates
XMCN 0 cmp 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMCP vin cmp vin vin sg13_hv_pmos w=2u l=0.4u ng=1

* servo: pass-device stand-in, its load, and the slow RC into INP
* stand-in 2/1 um: it needs 0.8 V or more of VSG for the load's 5 uA at every corner. A 4/0.4 um
* stand-in carried that at fast, hot and 2.0 V with OUT at VIN less I_GB R_G, its highest level,
* so the servo had no solution and A1 sat cut off (-67 dB).
XMSV sense out vin vin sg13_hv_pmos w=2u l=1u ng=1
XRSV sense 0 0 rppd w=1u l=385u b=0
XRFB sense inp 0 rhigh w=0.5u l=2720u b=0
XCFB inp 0 cap_cmim w=73u l=73u

.control
set num_threads=1
* The extracted netlist's operating point at the slow corner converges only through ngspice's
* transient fallback, whose default 10 us leave C1 and the servo far from settled. 4 ms settles both.
optran 1 1 1 1u 4m 0
save out inp inn out_a1 viout#branch
op
let ia1_ua = 1e6*i(viout)
let vout_v = v(out)
echo "ia1_ua = $&ia1_ua"
echo "vout_v = $&vout_v"
ac dec 10 0.01 100
let gain = mag(v(out)/(v(inp) - v(inn)))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
.endc
.end
