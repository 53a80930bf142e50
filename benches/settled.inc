* Bench harness for the regulator held in run mode: always-on rail, reference, bias current,
* control inputs at their run-mode levels with TRIM at mid-scale, and the off-chip output network.
VAON aon 0 {vdd_aon}
VREFS vref_source 0 0.6
RREF vref_source vref 10k noisy=0
IBS 0 ibias 1u
RIBS ibias 0 100meg

* EN_A 1, CAL 0, CRST 0, TRIM 10000; each deck sets FAST and BLEED
RENA aon en_a 1k
RCAL cal 0 1k
RCRST crst 0 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k
RT4 aon t4 1k

* 1 uF with 10 mOhm and 1 nH
LBOND vout vcap_top 1n
RESR vcap_top vcap 10m
COUT vcap 0 1u
