# Wadlo

Wadlo is a self-calibrating 1.2 V, 20 mA low-dropout regulator for IHP SG13G2. Two error amplifiers drive
the gate of an sg13_hv_pmos pass device in parallel. A1 is a slow two-stage OTA with a 5-bit offset trim
and sets the DC level. A2 is a fast single-stage OTA with a Class AB output that compares VOUT with an RC
low-pass copy of itself, so it acts only on load edges. At enable a SystemVerilog successive-approximation
state machine on the always-on 1.2 V rail trims A1 while A1 runs as a comparator, then releases the loop
behind a soft start.

The circuit is being built block by block. What is not met or not built yet is listed in `signoff/pending`,
which every sign-off run prints.

## Getting started

On a fresh machine, from the repository root:

```
make signoff    # builds what the benches need and runs the whole sign-off
make test       # the project's own tests, then the sign-off (what CI runs)
```

Both need the tools of this machine: ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`, the project's sign-off command. The Makefile installs the Python packages it uses into
`build/venv`.

`signoff run signoff/wadlo.toml` runs every bench at every corner of its rows and ends with one verdict line.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
