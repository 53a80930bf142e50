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
`ip/wadlo_analog.spice` is the analog top. It also holds `wadlo_analog_core`, whose amplifier outputs and pass
gate are separate ports, so that benches can break the loop at the gate or measure A1's output current.
The calibration logic is `rtl/wadlo_cal.sv`.

## Getting started

On a fresh machine, from the repository root:

```
make signoff    # builds the logic for d_cosim and runs the whole sign-off (the main job)
make test       # the project's own tests, then the sign-off (what CI runs)
```

Both need the tools of this machine: ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command, which the project needs and does not contain. The Makefile
installs the Python packages it uses (numpy, pytest) into `build/venv`.

`signoff run signoff/wadlo.toml` runs every bench at every corner of its rows and ends with one verdict line.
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
| EN | input | VDD_AON | High starts calibration, low clears the logic at once |
| CLK | input | VDD_AON | 500 kHz calibration clock. A stopped clock is not supported |
| DONE | output | VDD_AON | High in run mode |

## Results

Figures from `signoff sim` and the sign-off run on the schematic netlists (no layout is drawn yet), with the
kit's models at the corners of the specification (typ: tt, 3.3 V, 27 C; slow: ss, 2.0 V, -40 C; fast: ff,
3.6 V, 125 C). The last column gives the seconds of one run of the bench in the sign-off run (one ngspice
thread a run, eight runs at once on this machine).

| Row | Limit | typ | slow | fast | Bench, CPU s a run | State |
|---|---|---|---|---|---|---|
| Excursion, load rising (2.0 / 3.6 V) | 50 mV | 22.1 / 20.8 | 18.5 / 17.2 | 28.1 / 26.9 | load_step, 81 to 94 | met |
| Excursion, load falling (2.0 / 3.6 V) | 50 mV | 25.0 / 23.5 | 19.3 / 17.9 | 36.6 / 35.1 | load_step, 81 to 94 | met (30 mV stretch missed fast) |
| Phase margin, 0.1 / 20 mA | 45 deg | 80.4 / 66.4 | 79.1 / 62.5 | 80.4 / 73.8 | stability, 6 to 18 | met |
| Phase margin, FAST and BLEED high, 4.6 / 24.5 mA | 45 deg | 87.1 / 86.3 | 90.2 / 80.4 | 80.8 / 87.0 | stability_ramp, 8 to 14 | met |
| A1 output current at 0.1 mA, -40 / 125 C | 1 to 8 uA | 2.41 / 2.47 | 2.96 / 2.89 | 2.16 / 2.26 | stability, 6 to 18 | met |
| PSRR at 10 kHz, 10 mA, 2.0 V | 40 dB | 45.1 | 45.2 | 44.6 | psrr, 5 to 10 | met |
| Quiescent current at 0.1 mA | 50 uA | 36.1 | 36.7 | 33.2 | quiescent, 11 | met (held at typ) |
| Output noise 10 Hz to 100 kHz, 0.1 / 20 mA | 60 uV | 19.1 / 26.1 | | | noise, 6 to 7 | met (stretch, .noise estimate) |
| Start-up peak, 0.1 / 20 mA | 1.32 V | 1.207 / 1.184 | 1.227 / 1.205 | 1.227 / 1.187 | startup, 183 to 238 | met |
| VOUT - VFILT at the FAST edge | 1 mV | 0.04 / 0.16 | 0.04 / 0.12 | 0.08 / 0.11 | startup, 183 to 238 | met |
| Ready time, 0.1 / 20 mA | 150 us | 129.7 / none | none / none | none / none | startup, 183 to 238 | pending: VOUT ends 1.170 to 1.227 V |
| Output error after calibration, nominal | 8 mV | 5.0 | 22.5 | 27.2 | regulation, 281 to 427 | pending (met at typ only) |
| Output error, typ process, 2.0 / 3.6 V and -40 / 125 C | 8 mV | 24.5 to 39.8 | | | regulation, 281 to 427 | pending |
| Output error under mismatch, 6 samples | 8 mV | 7.8 to 15.5 | 9.0 to 28.3 | 16.2 to 30.3 | regulation, 281 to 427 | pending |
| Trim step over -40 to 125 C | 1.2 to 2.0 mV | 1.46 to 1.52 | 1.59 to 1.66 | 1.32 to 1.37 | trim_step, 2 to 3 | met |
| Trim step drift | 7 % | 2.8 | 3.2 | 2.4 | trim_step, 2 to 3 | met |
| Comparator decision from the opposite state | 1 us | 0.40 | 0.25 | 0.57 | comparator, 16 to 20 | met |
| A2 current at 25 mV | 10 uA | 18.9 | 25.0 | 11.6 | a2_drive, 3 | met |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic_bench, logic_reset, under 1 | met |
| Worst shifter delay | 50 ns | 3.0 | 6.1 | 2.6 | shifters, 87 to 99 | met |

Figures are from `signoff sim BENCH --corner C` runs of this revision and, for the regulation rows, from the
sign-off run (`make test` in a fresh clone, 28 minutes on 8 cores); the start-up and regulation figures come from the whole
circuit with the calibration logic in d_cosim. All are schematic figures. The full list of what is open is `signoff/pending`.

## What differs from the plan

- A1's output device sits in weak inversion, so its gm is about 64 uS at 3 uA, not 9 uS. C1 is therefore
  346 pF of cmim with a 156 kOhm zero resistor, instead of 50 pF and 1 MOhm, which keeps G1 w1 near 1.2 S/s and
  the 3 kHz zero.
- The output device is 40/2 um, because GATE follows VIN and a shorter device turned supply ripple into gate
  current (see the design note on supply rejection in doc/notes). R_G is 45 kOhm.
- The replica gate sink in wadlo_pass is V_SG of the replica across 8 x R_G mirrored 8:1, less a fixed 3 uA,
  so A1 carries 2.1 to 3.0 uA at 0.1 mA over the corners and both temperature ends.
- The short filter constant is 0.2 us and the bleed 4.5 mA (see the design note on the soft-start ramp).
- The whole-circuit benches start from a 3 us power-up of the supplies with `uic`, because the operating point
  of the unpowered regulator does not converge (see the design note on operating points).

## Not built

- Layout, the Python model, the logic's OpenROAD flow, the planted faults, the datasheet, and the run of each
  block at the corner crossings. They are listed in `signoff/pending`.
- The specification asks for a script of our own that measures LU.b (every N+ area outside a well within
  20 um of a substrate tie) and the wide-metal spacing rules. It is not written: signoff's drc check runs the
  kit's own deck, which holds both rules, and a second judge of the same check is not written here. If that
  deck proves to miss either rule, a 'tool:' row in the pending list will take this item's place.
- The pre-trim error (a stretch row) is not measured yet: the regulation bench runs the calibration and reads
  only the trimmed output.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | Block netlists and the analog top |
| `rtl/` | Calibration state machine |
| `benches/` | ngspice decks, their Python post scripts, and the logic testbenches |
| `scripts/` | gm/ID tables from the kit (`make gmid`), ASCII raw-file reader |
| `signoff/` | Sign-off configuration, the locked limits, the pending list |
| `tests/` | pytest cases of the project's own measurements |
| `doc/` | Design review table and design notes |
