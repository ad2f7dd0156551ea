# texsar

texsar is a 10-bit, 5 MS/s differential SAR ADC hard block on SKY130 1.8 V
devices, for the receive-signal-strength, laser-bias and die-temperature
monitors of an optical-link transceiver. It runs from 1.62 to 1.98 V and from
-40 to 105 C with a 1.1 V reference and a 60 MHz clock. A 2-bit flash resolves
the two leading bits at the sampling instant, and a SAR with one redundant
comparison (weights 128, 128, 64 down to 1) resolves the rest and corrects
flash errors within +-64 LSB. A conversion takes 12 clock cycles, three of
sampling and nine of comparisons.

## 1 Block diagram

```
 vinp ──┬─[bootstrapped switch]──┬── topp ───────────┬──────────────────┐
        │                        ├─[slave gates]─ 3 flash slices ──────┐ │
 vinn ──┴─[bootstrapped switch]──┴── topn ───────────┤                 │ │
                                                     │                 │ │
            CDAC 2 x 576 MIM units ─── main comparator (integrating    │ │
            (top-plate sampled)         preamp + StrongARM) ── cmp ──┐ │ │
                 ▲                                                  ▼ ▼ │
            inverter drivers on vref ◄── texsar_sequencer (SystemVerilog) ── dout[9:0], dvalid
```

The blocks are hand-written SPICE subcircuits in `circuits/`, one a file.
`texsar_core.spice` wires them with the sky130_fd_sc_hd cells that buffer
every line between the sequencer and the analog blocks. The sequencer in
`rtl/` runs inside ngspice through d_cosim and Verilator.

| Cell | Function |
|---|---|
| texsar_sampler | bootstrapped NMOS switch pair with a thick-oxide discharge path |
| texsar_cdac | 2 x 576 units of cap_mim_m3_1, 2 x 2 um, in binary groups with a redundant C64 |
| texsar_drivers | 2 x 10 bottom-plate inverters supplied from vref |
| texsar_vref_decap | 200 pF of MOS decoupling on vref |
| texsar_flash_comparator | slave gates, 2 x 18-unit threshold array, threshold drivers, StrongARM |
| texsar_comparator | dynamic integrating preamplifier (PMOS input) and StrongARM latch |

## 2 Results

The table below gives the figures of one sign-off run. Every analog figure is
from the schematic with estimated wire loads, since no block is drawn yet, and
none is from the model, which is not built yet.

The figures come from `signoff run signoff/texsar.toml` in `.ci/run` on a
clean clone of commit 1ea86e0. Flash and offset figures are the worse end of
mean +- 3 sigma over 30 fixed-seed mismatch samples.

| Parameter | tt | ss_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|
| staircase INL, 10 levels | 0.40 LSB | 0.45 LSB | 1.20 LSB | 1.5 LSB at tt, 3 LSB | schematic |
| comparison cycle | 10.4 ns | 12.2 ns | 9.9 ns | 16.7 ns | schematic |
| conversion | 193.7 ns | 195.3 ns | 193.3 ns | 200 ns | schematic |
| flash error, -aVref/2 | 48.8 mV | 45.1 mV | 51.5 mV | +-60 mV | schematic, mismatch |
| flash error, zero | 29.5 mV | 49.7 mV | 29.6 mV | +-60 mV | schematic, mismatch |
| flash error, +aVref/2 | -44.4 mV | -38.6 mV | -50.7 mV | +-60 mV | schematic, mismatch |
| comparator noise at 105 C (estimate from .noise) | 224 uV rms | 192 uV rms | 261 uV rms | 500 uV rms | schematic |
| power, 5 MS/s | 60.0 uW | | | 250 uW at tt | schematic |
| main comparator offset, comparison 9 | 18.3 mV | 18.7 mV | 19.5 mV | +-25 mV (project row) | schematic, mismatch |
| sampler device voltage | 1.86 V | 1.69 V | 2.04 V (not met) | 1.98 V (project row) | schematic |
| sequencer outputs unknown after reset | 0 | | | 0 | RTL in Icarus |
| SNDR, model agreement, DNL, SFDR | not built | | | 56 dB, 2 LSB, 0.5 LSB, 68 dB | model |
| routed sequencer violations and slack | not built | | | 0, 0 ns | flow |

Rows not met, and parts not built yet, stand in `signoff/pending` with their
reasons. `doc/` holds the design review, the error budget and the design
failures met so far.

## 3 Use

Two commands do all the set-up and the work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | builds the sequencer library for d_cosim and runs the whole-converter staircase at the typical corner |
| `make test` | builds everything, runs `signoff run signoff/texsar.toml` on the whole configuration, then the project tests, whose last line is the count of passed and failed cases |

The project needs these tools on the machine: `signoff`, the project's
sign-off command, whose last line is the verdict (only SIGNOFF PASS is signed
off; SIGNOFF OPEN means that every failure stands in `signoff/pending`);
ngspice 45 with d_cosim and vlnggen; Verilator; Icarus Verilog; Tcl 8.6; and
the sky130A PDK under `PDK_ROOT`. `.ci/run` installs the Debian packages and
calls `make test`.

| Folder | Contents |
|---|---|
| `circuits/` | one subcircuit a file, and `texsar_core.spice` |
| `rtl/` | `texsar_sequencer.sv` and its d_cosim wrapper `texsar_cosim.v` |
| `bench/` | ngspice decks and the Tcl command benches |
| `scripts/` | Tcl measurements and the d_cosim build |
| `signoff/` | `texsar.toml`, the locked `texsar.limits.toml`, and `pending` |
| `tests/` | measurement tests, the co-simulation walk, `cases/` and `faults/` |
| `doc/` | design review, error budget, design failures |
