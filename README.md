# Wadlo

Wadlo is a self-calibrating 1.2 V, 20 mA low-dropout regulator for IHP SG13G2, for a digital domain that
switches its load between 0.1 and 20 mA in 1 us on a 1 uF off-chip capacitor (10 mOhm, 1 nH). Two error
amplifiers drive the gate of a 4 mm sg13_hv_pmos pass device in parallel. A1 is a slow two-stage OTA with a
5-bit offset trim and sets the DC level. A2 is a fast single-stage OTA with a Class AB output that compares
VOUT with an RC low-pass copy of itself, so it acts only on load edges and hands the new level back to A1.
At enable a SystemVerilog successive-approximation state machine on the always-on 1.2 V rail trims A1 while
A1 runs as a comparator, then releases the loop behind a soft start. The technique follows the parallel
amplifier structure of "LDO design solves load transient problems" (S. Strik and V. Strik, section Novel
structure).

```
 VIN ─────────┬────────────────────┬──────────────┐
            R_G (rppd)        wadlo_pass      wadlo_bias ◄── IBIAS (1 uA)
 GATE ────────┼─────┬─────────┬────┘              │ bias currents
            I_GB    │         │                   │
  VREF ─► wadlo_a1 ─┘ wadlo_a2┘◄── VOUT ──────────┼────► VOUT (1 uF)
   FB ──►  (+trimdac)    ▲ INN                     │
   SS ──►     │ CMP      └── wadlo_rcfilt ◄── VOUT │
   ▲          ▼                 ▲ FAST             │
 wadlo_softstart  wadlo_lsdn ─► CMP_LV    wadlo_divider (FB = VOUT/2)

 EN, CLK ─► wadlo_cal (SystemVerilog, VDD_AON) ─► EN_A CAL FAST BLEED CRST TRIM[4:0] ─► 10 x wadlo_lsup
```

Every block is a hand-written SPICE subcircuit in `ip/`, with the reason for each size beside its devices.
A1 with its trim DAC, A2, the RC filter and both level shifters are drawn by one short gdstk script each in
`layout/`, on the kit's PCells; the regulator's configuration simulates their extracted netlists
(capacitance only), and the other blocks as schematics with estimated wire loads.
`ip/wadlo_analog.spice` is the analog top. It also holds `wadlo_analog_core`, whose amplifier outputs and pass
gate are separate ports, so that benches can break the loop at the gate or measure A1's output current.
The calibration logic is `rtl/wadlo_cal.sv`.

## Getting started

On a fresh machine, from the repository root:

```
make signoff    # builds the logic for d_cosim and runs the whole sign-off (the main job)
make test       # the project's own tests, then the sign-off (what CI runs)
```

Both need the tools of this machine: ngspice 45, Icarus Verilog 13, KLayout's Python module in
`$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the
project needs and does not contain. The Makefile installs the Python packages it uses (numpy and pytest into
`build/venv`, gdstk beside KLayout's Python into `build/layout-lib`) and builds every drawn block's GDS.

`make signoff` runs `signoff run` on every configuration: `signoff/wadlo.toml` (the regulator: every bench at
every corner of its rows) and one of kind analog for each drawn block (DRC, LVS, extraction and one row on the
block alone). Each ends with one verdict line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which holds every unmet row with its best figure and every part not built yet.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VIN | supply | 2.0 to 3.6 V | Input rail |
| VSS | ground | | Common ground |
| VOUT | output | 1.2 V | Regulated output, 1 uF with 10 mOhm and 1 nH off chip |
| VREF | input | 0.6 V | Reference, through its source resistance |
| IBIAS | input | 1 uA | Bias current, sunk by a diode-connected NMOS |
| VDD_AON | supply | 1.2 V +-10 % | Calibration logic and the shifters' low side |
| EN | input | VDD_AON | High starts calibration, low clears the logic at once. EN must be low while VDD_AON comes up, because the logic has no power-on reset, and may rise only once VIN is within 2.0 to 3.6 V |
| CLK | input | VDD_AON | 500 kHz calibration clock. It must run until DONE rises. Stopped earlier, it leaves the regulator in its ramp state with DONE low, where the phase margin, load-step excursion or quiescent current rows fail (doc/clock_stopped.md) |
| DONE | output | VDD_AON | High in run mode |

## Results

Figures from the sign-off run of `.ci/run` at revision 36feefc (`signoff run signoff/wadlo.toml`, SIGNOFF
OPEN), with the kit's models at the corners of the specification (typ: tt, 3.3 V, 27 C; slow: ss, 2.0 V,
-40 C; fast: ff, 3.6 V, 125 C). Netlist: A1, the trim DAC, A2, the RC filter and the level shifters from
their extracted layouts (capacitance only), the other blocks as schematics. Worst is the figure that
decides the row, with where it falls; range is over every run of the row. The whole-regulator part of the
run took 1,930 s on eight cores, one ngspice thread a run. The seconds a run are the median over the
bench's runs in that sign-off run, from its run folders' times; a regulation run includes its DC readings.

| Row | Limit | Worst (where) | Range | Bench, s a run | State |
|---|---|---|---|---|---|
| Excursion, load rising | 50 mV | 28.5 mV (fast, 2.0 V) | 18.6 to 28.5 | load_step, 116 | met (30 mV stretch met) |
| Excursion, load falling | 50 mV | 34.9 mV (fast, 2.0 V) | 16.8 to 34.9 | load_step, 116 | met (30 mV stretch missed at fast) |
| Phase margin, 0.1 and 20 mA | 45 deg | 54.8 deg (slow, 20 mA) | 54.8 to 80.6 | stability, 18 | met |
| Phase margin, FAST and BLEED high, 4.6 to 44.5 mA | 45 deg | 56.6 deg (slow, 44.5 mA) | 56.6 to 81.0 | stability_ramp, 117 | met |
| PSRR at 10 kHz, 10 mA, 2.0 V | 40 dB | 49.9 dB (fast) | 49.9 to 52.3 | psrr, 8 | met |
| Output noise 10 Hz to 100 kHz | 60 uV | 24.3 uV (typ, 20 mA) | 18.7 to 24.3 | noise, 11 | met (stretch, .noise estimate) |
| A1 output current at 0.1 mA, -40 / 125 C | 1 to 8 uA | 2.40 uA (fast, 125 C) | 2.40 to 3.40 | stability, 18 | met |
| Quiescent current at 0.1 mA (typ) | 50 uA | 35.4 uA | | quiescent, 23 | met |
| VOUT less VFILT when FAST falls | 1 mV | 0.03 mV (slow, 20 mA) | 0.001 to 0.03 | startup, 243 | met |
| Output error after calibration, every corner | 8 mV | 2.03 mV (fast) | 0.87 to 2.03 | regulation, 231 | met |
| Output error, typ process, 2.0 / 3.6 V, -40 / 125 C | 8 mV | 1.81 mV (125 C, 3.6 V) | 0.80 to 1.81 | regulation, 231 | met |
| Output error under mismatch, 6 samples a corner | 8 mV | 3.87 mV (fast) where read | 0.88 to 3.87 | regulation, 231 | pending: one run gives no DC reading |
| Start-up ready time, 0.1 / 20 mA | 150 us | 143.7 us | 143.7 at all 6 | startup, 243 | met |
| Start-up peak | 1.32 V | 1.220 V (fast, 0.1 mA) | 1.209 to 1.220 | startup, 243 | met |
| Start-up peak input current | 150 mA | 58.6 mA (fast, 20 mA) | 38.4 to 58.6 | startup, 243 | met |
| Kick on SS or FB when CAL falls | 5 mV | 4.14 mV (slow, 0.1 mA) | 3.06 to 4.14 | startup, 243 | met |
| Ramp smoothness (1 us slope against 10 us slope) | 0.5 | 0.185 (fast, 0.1 mA) | 0.065 to 0.185 | startup, 243 | met |
| Restart ready time / peak | 150 us / 1.32 V | 143.7 us / 1.218 V | 143.7 at all 18 / 1.202 to 1.218 | restart, 242 | met |
| Restart peak input current | 150 mA | 85.2 mA (typ, 20 mA, from 1.19 V) | 9.5 to 85.2 | restart, 242 | met |
| Restart kick on SS or FB | 5 mV | 3.98 mV (slow, 20 mA, from 0.6 V) | 1.47 to 3.98 | restart, 242 | met |
| Restart ramp smoothness | 0.5 | 0.263 (fast, 0.1 mA, from 0.6 V) | 0.074 to 0.263 | restart, 242 | met |
| Settled short through 0.1 Ohm | 55 to 130 mA | 91.4 (fast) / 104.5 (typ) mA | 91.4 to 104.5 | short_circuit, 43 | met |
| Comparator decision from the opposite state | 1 us | 0.329 us (slow) | 0.074 to 0.329 | comparator, 22 | met |
| Worst shifter delay | 50 ns | 10.3 ns (slow) | 4.8 to 10.3 | shifters, 86 | met |
| Comparator offset shift from CAL to run | 0.75 mV | 0.175 mV (fast) | 0.060 to 0.175 | comparator, 22 | met |
| Trim step over -40 to 125 C | 1.2 to 2.0 mV | 1.318 (fast) / 1.658 (slow) mV | 1.318 to 1.658 | trim_step, 4 | met |
| Trim step drift | 7 % | 3.12 % (slow) | 2.85 to 3.12 | trim_step, 4 | met |
| A2 current at 25 mV | 10 uA | 11.8 uA (fast) | 11.8 to 21.6 | a2_drive, 6 | met |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | logic_bench and logic_reset, 1 | met |

The pre-trim error (a stretch row) is not measured, for the same run without a DC reading. The drawn
blocks' own rows come from their extracted layouts in their own configurations (the same run):

| Block | Row | typ | slow | fast | Area | MIM |
|---|---|---|---|---|---|---|
| wadlo_a1 | open-loop gain, at least 38 dB | 55.1 dB | 60.4 dB | 52.9 dB | 132,600 um2 | 66,645 um2 (C1, 100 pF) |
| wadlo_trimdac | smallest code step, 5 to 20 nA | 9.81 nA | 12.37 nA | 7.22 nA | 23,298 um2 | |
| wadlo_a2 | current at 25 mV, at least 10 uA | 19.3 uA | 25.5 uA | 11.8 uA | 12,327 um2 | |
| wadlo_rcfilt | long time constant, at least 0.7 ms | 1.39 ms | 2.21 ms | 0.75 ms | 22,096 um2 | 16,900 um2 |
| wadlo_lsup | delay into 0.5 pF, at most 25 ns | 5.24 ns | 10.28 ns | 4.83 ns | 766 um2 (ten used) | |
| wadlo_lsdn | delay, at most 10 ns | 0.79 ns | 1.16 ns | 0.63 ns | 314 um2 | |

The regulator's MIM in all, drawn and schematic (soft start 4,422 um2, divider 11,250 um2, pass replica
324 um2), is 99,541 um2, just under 0.1 mm2. The full list of what is open is `signoff/pending`.

## What differs from the plan

- A1's output device sits in weak inversion, degenerated by 19 kOhm to about 29 uS at 3 uA, and C1 is 100 pF
  of cmim behind a 140 kOhm zero resistor that stays in series in every state; G1 w1 is about 1.9 S/s (design
  note on C1 at 100 pF).
- While CAL is low and FAST high, A1's tail and the trim DAC's replica tail are sixteen times larger, so A1
  tracks the soft-start ramp; there is no slew boost. The switch that parts the SS device from the tail in
  CAL is 240/0.4 um, so that near SS = 0 it does not weaken the SS side (design review R34).
- The divider carries 8.4 pF of cmim across each arm. They take the charge of A1's FB gate when CAL falls,
  and, equal on equal arms, keep FB at VOUT / 2 at every frequency. The soft start's ramp capacitor is
  6.7 pF (15 mV/us at SS).
- A1's comparator resets its decide node to the first inverter's threshold while CRST is high (note on the
  comparator on the extracted A1 and trim DAC).
- wadlo_pass holds a current limit: a 1/2000 copy of the pass device into rppd opens an NMOS whose current,
  mirrored 32 times, lifts GATE.
- The output device is 40/2 um, because GATE follows VIN and a shorter device turned supply ripple into gate
  current (see the design note on supply rejection in doc/notes). R_G is 45 kOhm.
- The replica gate sink in wadlo_pass is V_SG of the replica across 8 x R_G mirrored 8:1, less a fixed 3 uA,
  so A1 carries 2.40 to 3.40 uA at 0.1 mA over the corners and both temperature ends (stability, sign-off
  run at 36feefc).
- The short filter constant is 0.2 us and the bleed 4.5 mA (see the design note on the soft-start ramp). The
  bleed switch's gate is fed through 130 kOhm, so the bleed current does not ring VOUT against the bond wire
  when it turns on at the release (design review R35).
- The whole-circuit benches start from a 3 us power-up of the supplies with `uic`, because the operating point
  of the unpowered regulator does not converge, and the settled benches fall back on 1 ms of transient where
  their operating point does not converge (see the design note on operating points). stability_ramp sets
  gmin to 1e-10 S at 3.6 V and the noise bench starts Newton from VOUT and VFILT at 1.2 V: since the bleed
  gate resistor, one operating point of each did not converge otherwise.
- The regulation bench runs the calibration to DONE; its post script runs the same netlist and seed again
  and reads the output at DC with the code found and with TRIM at 10000, from a node set of every node's last
  transient level. The trim-temperature run also reads the code found at both temperature ends.
- A1's ramp tail and trip feed and the DAC's ramp tail are drawn in 10 um fingers, because the extraction
  makes every finger a device and the model evaluations set the whole-circuit decks' run time (note on
  simulation time). load_step runs its transient at reltol 1e-3.

## Not built

- The Python model, the logic's OpenROAD flow, their two planted faults and the datasheet. They are listed in
  `signoff/pending`.
- The specification asks for a script of our own that measures LU.b (every N+ area outside a well within
  20 um of a substrate tie) and the wide-metal spacing rules. It is not written: signoff's drc check runs the
  kit's own deck, which holds both rules, and a second judge of the same check is not written here. If that
  deck proves to miss either rule, a 'tool:' row in the pending list will take this item's place.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Current-limit sense resistor a tenth of its length | `tests/faults/pass_sense_decimal.patch` | short_circuit_limit_max in signoff/wadlo.toml |
| One n-well over both supplies of the up-shifter | `tests/faults/lsup_one_well.patch` | lvs in signoff/wadlo_lsup.toml |

## Runs outside CI

| Target | Record | What it runs |
|---|---|---|
| `make crossings` | doc/crossings.md | each block's shortest bench at slow, cold, 3.6 V and fast, hot, 2.0 V, passives opposite |
| `make run_clock_stopped` | doc/clock_stopped.md | start-up at typ with the clock stopped mid-ramp |
| `make run_trim_temperature` | doc/trim_temperature.md | the code found at -40 C read at 125 C, and the reverse |
| `make layout-plots` | doc/layout/ | a plot of each drawn block |

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | Block netlists and the analog top |
| `rtl/` | Calibration state machine |
| `benches/` | ngspice decks, their Python post scripts, and the logic testbenches |
| `layout/` | One gdstk script a drawn block, the kit's PCells through KLayout (`kit.py`), the shared rows, tracks and columns (`rows.py`), the plotter |
| `scripts/` | gm/ID tables from the kit (`make gmid`), ASCII raw-file reader, the recorded runs |
| `signoff/` | Sign-off configurations (the regulator and each drawn block), the locked limits, the pending list; `runs/` for the runs outside CI |
| `tests/` | pytest cases of the project's own measurements; `faults/` the planted faults |
| `doc/` | Design review table, design notes, recorded runs, layout plots |
