# Issrim

Issrim is an analog hard macro on SKY130: the RMS detector of the AGC in a
smart-meter powerline receiver. It is an implicit RMS-to-DC converter. A
source-degenerated PMOS transconductor and a class-B current-mode rectifier
deliver the magnitude of a 35 to 500 kHz differential input as a current Ix. A
stacked MOS-translinear squarer/divider computes Ix²/Iw, an RC filter averages
it, and the filtered copy returns as Iw, so the loop settles at Iw = rms(Ix).
A second copy leaves the macro at IOUT, nominally 40 uA/V times the input RMS.
Trimmed nfet degeneration under the output device of the loop, set by a 5-bit
resistor-string DAC, cancels the loop's residual error at production test.

```
             IBIAS 10 uA      EN                      TRIM[4:0]
                 |            |                           |
             +---+------------+---+                  +----+----+
             |       bias         |-- currents ----->| trimdac |
             | currents, bleed, PD|                  +----+----+
             +--------------------+                       | vc
                                                          v
  INP --+   +------+  isp, isn +------+  ix   +---------------------------+
        +-->|  gm  |---------->| rect |------>| core                      |--> IOUT
  INN --+   +------+           +------+       | VTL squarer/divider       |
                                   IXT ------>| trimmed degeneration      |
                                   IWT ------>| RL, amplifier, copies     |
                                  TEST ------>| TEST steering             |
                                              |   vl            vf        |
                                              +---+--------------+--------+
                                                  |              |
                                               +--+--------------+--+
                                               |   lpf   R and C    |
                                               +--------------------+
```

## 1 Results

The figures below come from the schematic, simulated at the three corners of
the locked limits (tt 27 C 1.8 V, ss_cold -20 C 1.62 V with resistors and
capacitors high, ff_hot 85 C 1.98 V with them low) by `signoff run
signoff/issrim.toml`, which writes them to `build/signoff/issrim/spec/table.md`.
The last eight rows are the project's own. The two amplifier margins come
from decks that build the broken loop from the cells' own subcircuits. The sign-off ends SIGNOFF
OPEN until every row in `signoff/pending` is closed; that list gives each open
row's figure and reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Core error after trim, Iw 10 uA, Ix 1-15 uA DC | at most 0.3 uA | 0.16434 uA | ff_hot | met on the schematic |
| Core error after trim, mismatch run | at most 0.6 uA | - | - | no figure: samples cannot be trimmed |
| RMS error, 500 kHz, 250 mV peak, typical | at most 3 % | 0.2987 % | tt | met on the schematic |
| RMS error, 500 kHz, 250 mV peak | at most 5 % | 0.2987 % | tt | met on the schematic |
| RMS error at every corner (stretch) | at most 3 % | 0.2987 % | tt | met on the schematic (stretch) |
| Start-up from enable to within 5% of final, 25 mV 50 kHz input | at most 400 us | 359.9 us | ss_cold | met on the schematic |
| Averaging-loop phase margin, 125 mV DC input | at least 55 deg | 159.32 deg | ss_cold | met on the schematic |
| Rectifier amplifier phase margin, least over signal current | at least 45 deg | 52.942 deg | ff_hot | met |
| Output amplifier phase margin, least over copy current | at least 45 deg | 70.882 deg | ss_cold | met |
| Output noise, 125 mV DC input, 10 Hz to 100 kHz | at most 20 nA | 2.1212 nA | ff_hot | met on the schematic |
| Output noise (stretch) | at most 10 nA | 2.1212 nA | ff_hot | met on the schematic (stretch) |
| Supply current, full-scale input, typical | at most 270 uA | 201.7 uA | tt | met on the schematic |
| Model against transistors, 500 kHz, % of reading | at most 1.5 % | - | - | not built yet |
| Logic bench failures | at most 0 count | - | - | not built yet |
| Outputs unknown after reset | at most 0 count | - | - | not built yet |
| Routed logic: violations | at most 0 count | - | - | not built yet |
| Routed logic: worst slack, slow corner | at least 0 ns | - | - | not built yet |
| Routed logic: worst slack, fast corner | at least 0 ns | - | - | not built yet |
| Trim point repeat between search and sweep | at most 1 nA | 0 nA | tt | met on the schematic |
| Trim point repeat, mismatch run | at most 1 nA | - | - | no figure: samples cannot be trimmed |
| RMS error, 35 kHz, 250 mV peak, typical | at most 3 % | 0.52559 % | tt | met on the schematic |
| RMS error, 35 kHz, 250 mV peak | at most 5 % | 0.86561 % | ss_cold | met on the schematic |
| Supply current with EN low, full-scale input | at most 1 uA | 0.0050411 uA | ff_hot | met on the schematic |
| RMS error, 500 kHz, 25 mV peak, typical | at most 3 % | 11.564 % | tt | missed on the schematic |
| RMS error, 500 kHz, 25 mV peak | at most 5 % | 17.191 % | ss_cold | missed on the schematic |
| RMS error, twelve in-phase tones 40 to 480 kHz, 250 mV peak | at most 5 % | 18.718 % | ss_cold | missed on the schematic |

## 2 Use

The two commands below run the whole converter in ngspice at one condition
and run every test and sign-off check that CI runs.

```
make sim CORNER=ss TEMP=-20 VDD=1.62
make test
```

`make sim` trims the part at 27 C and 1.8 V, then prints the output for DC
inputs of both polarities and for a 500 kHz sine of 250 mV peak, with the RMS
error and the supply current. `make trim CORNER=ff` prints the trim code and
its residual. `make unit` runs the project's own tests alone. `make offset`
records the ix offset of gm and rect over 20 mismatch samples, and `make plots`
draws the datasheet's plots from the last sign-off run (it needs gnuplot).
`make layout` and `make model` are not built yet and stop with a message.

## 3 Tools

The project needs the tools below, all found on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice (45) | every simulation, driven in pipe mode by the Tcl benches |
| tclsh (8.6) | benches, trim search and tests |
| GNU make | the commands above |
| SKY130 kit under `$PDK_ROOT` | nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 models |

`.ci/run` installs Tcl and make from Debian's packages where they are missing
and calls `make test`.

## 4 Files

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a cell, and `issrim.spice` with their instances |
| `benches/` | ngspice decks of the sign-off benches; `benches/blocks/` holds each cell's own block benches |
| `tcl/` | the converter benches, the trim search and the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the trim search and measurements, with their inputs in `tests/cases/` |
| `doc/` | datasheet, design review and design notes; `doc/plots/` holds plots drawn by `make plots` |
