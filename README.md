# Issrim

Issrim is an analog hard macro on SKY130: the RMS detector of the AGC in a
smart-meter powerline receiver. It is an implicit RMS-to-DC converter. A
source-degenerated PMOS transconductor and a class-B current-mode rectifier
deliver the magnitude of a 35 to 500 kHz differential input as a current Ix. A
stacked MOS-translinear squarer/divider computes Ix²/Iw, an RC filter averages
it, and the filtered copy returns as Iw, so the loop settles at Iw = rms(Ix).
A second copy leaves the macro at IOUT, nominally 40 uA/V times the input RMS.
Trimmed nfet degeneration under the output device of the loop, set by a 5-bit
resistor-string DAC, cancels the loop's residual error at production test, and
a signed 6-bit current DAC at the rectifier input nulls the signal path's
offset. The core is drawn in Magic and signed off extracted.

```
             IBIAS 10 uA      EN                             TRIM[4:0]
                 |            |                                  |
             +---+------------+---+                         +----+----+
             |       bias         |-- currents ------------>| trimdac |
             | currents, bleed, PD|--+                      +----+----+
             +--------------------+  |   OFS[5:0]                | vc
                                     v      |                    v
                               +-----------+-+
                               | offsetdac   |
                               +------+------+
                                      | isp, isn
  INP --+   +------+  isp, isn +------+-+  ix   +---------------------------+
        +-->|  gm  |---------->|  rect  |------>| core                      |--> IOUT
  INN --+   +------+           +--------+       | VTL squarer/divider       |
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

The table below comes from `signoff run signoff/issrim.toml` and `signoff run
signoff/core.toml` of 2026-12-24 on the committed design, which write their
figures to `build/signoff/issrim/spec/table.md` and
`build/signoff/core/spec/table.md`. Every bench of the macro simulates the core
from its extracted layout (capacitance only) and the other cells from their
schematics, so the View column says "extracted core" for every figure of a
whole-macro bench. The two amplifier margins come from decks that build the
broken loop from the cells' own subcircuits, so they are schematic figures,
and the last row judges the drawn core alone. The rows are
taken at the three corners of the locked limits (tt 27 C 1.8 V, ss_cold -20 C
1.62 V with resistors and capacitors high, ff_hot 85 C 1.98 V with them low),
and the mismatch rows over 20 fixed-seed samples at tt. The sign-off of the
macro ends SIGNOFF OPEN while a row of `signoff/pending` is open; that list
gives each open row's figure and reason. The drawn core's own sign-off ends
SIGNOFF PASS, with an area of 54,031 um².

| Row | Limit | Worst | Where | View | Status |
|---|---|---|---|---|---|
| Core error after trim, Iw 10 uA, Ix 1-15 uA DC | at most 0.3 uA | 0.148 uA | ss_cold | extracted core | met |
| Core error after trim, mismatch run | at most 0.6 uA | 0.607 uA | tt sample 15 | extracted core | missed |
| RMS error, 500 kHz, 250 mV peak, typical | at most 3 % | 0.404 % | tt | extracted core | met |
| RMS error, 500 kHz, 250 mV peak | at most 5 % | 0.625 % | ff_hot | extracted core | met |
| RMS error at every corner (stretch) | at most 3 % | 0.625 % | ff_hot | extracted core | met (stretch) |
| Start-up from enable to within 5% of final, 25 mV 50 kHz input | at most 400 us | 388.9 us | ss_cold | extracted core | met |
| Averaging-loop phase margin, 125 mV DC input | at least 55 deg | 154.3 deg | ss_cold | extracted core | met |
| Rectifier amplifier phase margin, least over signal current | at least 45 deg | 47.21 deg | ff_hot | schematic (rect alone) | met |
| Output amplifier phase margin, least over copy current | at least 45 deg | 71.07 deg | ss_cold | schematic (core amplifier and copies) | met |
| Output noise, 125 mV DC input, 10 Hz to 100 kHz | at most 20 nA | 1.876 nA | ff_hot | extracted core | met |
| Output noise (stretch) | at most 10 nA | 1.876 nA | ff_hot | extracted core | met (stretch) |
| Supply current, full-scale input, typical | at most 270 uA | 225.3 uA | tt | extracted core | met |
| Model against transistors, 500 kHz, % of reading | at most 1.5 % | - | - | - | not measured |
| Logic bench failures | at most 0 count | - | - | - | not measured |
| Outputs unknown after reset | at most 0 count | - | - | - | not measured |
| Routed logic: violations | at most 0 count | - | - | - | not measured |
| Routed logic: worst slack, slow corner | at least 0 ns | - | - | - | not measured |
| Routed logic: worst slack, fast corner | at least 0 ns | - | - | - | not measured |
| Trim point repeat between search and sweep | at most 1 nA | 0 nA | tt | extracted core | met |
| Trim point repeat, mismatch run | at most 1 nA | 0 nA | tt sample 1 | extracted core | met |
| RMS error, 35 kHz, 250 mV peak, typical | at most 3 % | 0.409 % | tt | extracted core | met |
| RMS error, 35 kHz, 250 mV peak | at most 5 % | 0.409 % | tt | extracted core | met |
| RMS error, 35 kHz, 250 mV peak, mismatch run | at most 3 % | 0.952 % | tt sample 19 | extracted core | met |
| Supply current with EN low, full-scale input | at most 1 uA | 0.00482 uA | ff_hot | extracted core | met |
| RMS error, 500 kHz, 25 mV peak, typical | at most 3 % | 12.19 % | tt | extracted core | missed |
| RMS error, 500 kHz, 25 mV peak | at most 5 % | 17.78 % | ss_cold | extracted core | missed |
| RMS error, twelve in-phase tones 40 to 480 kHz, 250 mV peak | at most 5 % | 14.91 % | ss_cold | extracted core | missed |
| Core error after a null at the corner, drawn core alone, Iw 10 uA, Ix 1-15 uA DC | at most 0.3 uA | 0.181 uA | ff_hot | extracted core alone | met |

Block figures at the corner crossings that the supply, temperature and
passive ranges allow are tabled in `doc/crossings.rst` (`make crossings`).

## 2 Use

The two commands below run the whole converter in ngspice at one condition
and run every test and sign-off check that CI runs.

```
make sim CORNER=ss TEMP=-20 VDD=1.62
make test
```

`make sim` trims the part at 27 C and 1.8 V and nulls its offset, then prints
the output for DC inputs of both polarities and for a 500 kHz sine of 250 mV
peak, with the RMS error and the supply current. `make trim CORNER=ff` prints
the gain and offset codes and the gain residual. `make unit` runs the
project's own tests alone. `make layout` draws the core in Magic under
`build/layout`, runs Magic's DRC, netgen's LVS and the capacitance extraction,
and fails on any error; `make test` runs it before the sign-off. `make offset`
records the ix offset of gm and rect over 20 mismatch samples before and after
the null (`RUN=contributors` varies one group of devices at a time), `make
crossings` runs the block benches at the corner crossings and writes
`doc/crossings.rst`, and `make plots` draws the datasheet's plots from the last
sign-off run (it needs gnuplot). `make model` is not built yet and stops with a
message.

## 3 Tools

The project needs the tools below, all found on the PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice (45) | every simulation, driven in pipe mode by the Tcl benches |
| tclsh (8.6) | benches, trim search and tests |
| GNU make | the commands above |
| Magic (8.3) | the drawn core, its DRC and its extraction |
| netgen | LVS of the drawn core |
| KLayout | the layout plot (`layout/plot.py`), outside CI |
| SKY130 kit under `$PDK_ROOT` | nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 models, Magic's device generators and netgen's setup |

`.ci/run` installs Tcl, make, Magic and netgen from Debian's packages where
they are missing and calls `make test`.

## 4 Files

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a cell, and `issrim.spice` with their instances |
| `benches/` | ngspice decks of the sign-off benches; `benches/blocks/` holds each cell's own block benches |
| `tcl/` | the converter benches, the trim search and the measurements |
| `layout/` | the Magic script that draws the core, its DRC, extraction and LVS setups, and the plot script |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the trim searches and measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and the crossings table; `doc/plots/` holds the plots drawn by `make plots` and the layout plot drawn by `layout/plot.py` |
