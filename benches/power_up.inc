* Bench harness for the whole regulator from power-up: supplies, reference, bias current, clock and enable,
* each through a real source impedance, and the off-chip output network.

* supplies, reference and bias come up in 3 us from 0 V. The transient starts from that power-up
* (uic), because the operating point of the unpowered regulator does not converge.
VIN vin 0 pwl(0 0 3u {vdd})
VAON aon 0 pwl(0 0 3u {vdd_aon})
VREFS vref_source 0 pwl(0 0 3u 0.6)
RREF vref_source vref 10k
IBS 0 ibias pwl(0 0 3u 1u)
RIBS ibias 0 100meg

* 500 kHz clock and enable at 4.3 us, each through 1 kOhm. d_cosim passes no EN edge at time zero,
* so the first clock edge comes at 20 ns and clears the logic with EN still low.
VCLK clk_source 0 pulse(0 {vdd_aon} 20n 5n 5n 995n 2u)
RCLK clk_source clk_in 1k
VEN en_source 0 pwl(0 0 4.3u 0 4.31u {vdd_aon})
REN en_source en_in 1k

* 1 uF with 10 mOhm and 1 nH
LBOND vout vcap_top 1n
RESR vcap_top vcap 10m
COUT vcap 0 1u
