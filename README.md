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

The table below gathers the figures of the macro's sign-off at the three
corners of the locked limits (tt 27 C 1.8 V, ss_cold -20 C 1.62 V with
resistors and capacitors high, ff_hot 85 C 1.98 V with them low), and of the
mismatch rows over 20 fixed-seed samples at tt. They come from the benches
named in the Run column, in `signoff run signoff/issrim.toml` and `signoff run
signoff/core.toml` of 2026-12-26 on the present circuit. Each figure is
marked by what it was simulated on: the extracted core (every bench of the
whole macro simulates the core from its extracted layout, capacitance only,
and the other cells from their schematics), a schematic, the real-number
model, or the logic's RTL and routed netlist. signoff labels every row of a
configuration of kind models "schematic" in its report and table, although
the core in those runs is the extracted netlist; the View column below gives
what was simulated. The sign-off of the macro ends SIGNOFF OPEN while a row of
`signoff/pending` is open; that list gives each open row's figure and reason.
The drawn core's own sign-off ends SIGNOFF PASS, with an area of 62,032 um².
The three mismatch rows fail and stand in `signoff/pending`. On the present
fixed-seed draw of 20 samples, one sample lies beyond the top of the trim range
and cannot be trimmed; on the draw before, another sat at a tie between two
codes and kept 0.613 uA against 0.6 uA at one of them. The core error bench
judges both codes of such a tie. The draw changes whenever a device is added
to the netlist (datasheet, section 4.1).

| Row | Limit | Worst | Where | View | Run | Status |
|---|---|---|---|---|---|---|
| Core error after trim, Iw 10 uA, Ix 1-15 uA DC | at most 0.3 uA | 0.152 uA | ss_cold | extracted core | core_error | met |
| Core error after trim, mismatch run | at most 0.6 uA | no figure: sample 1 cannot be trimmed; 0.374 uA over the other 19 | tt sample 1; sample 16 | extracted core | core_error | missed |
| RMS error, 500 kHz, 250 mV peak, typical | at most 3 % | 0.130 % | tt | extracted core | rms | met |
| RMS error, 500 kHz, 250 mV peak | at most 5 % | 0.396 % | ss_cold | extracted core | rms | met |
| RMS error at every corner (stretch) | at most 3 % | 0.396 % | ss_cold | extracted core | rms | met (stretch) |
| Start-up from the EN pin to within 5% of final, 25 mV 50 kHz input, logic in the loop | at most 400 us | 309.0 us | ss_cold | extracted core, RTL in d_cosim | startup | met |
| Start-up final value, drift between the last two 200 us windows | at most 0.25 % | 0.0026 % | ff_hot | extracted core, RTL in d_cosim | startup | met |
| Output error from its final value when READY rises | at most 5 % | 1.96 % | ss_cold | extracted core, RTL in d_cosim | startup | met |
| Start-up as above, each corner at 1.62 and 1.98 V and at -20 and 85 C | at most 400 us | 359.0 us | ss_cold at 85 C, 1.98 V | extracted core, RTL in d_cosim | startup | met |
| Output error when READY rises, the same supply and temperature ends | at most 5 % | 3.35 % | ss_cold at 85 C, 1.98 V | extracted core, RTL in d_cosim | startup | met |
| Start-up final value drift, the same supply and temperature ends | at most 0.25 % | 0.0050 % | ff_hot at -20 C, 1.62 V | extracted core, RTL in d_cosim | startup | met |
| Start kick on the Iw return, EN to its end, the same ends | 3 to 10 us | 3.93 to 5.70 us | ff_hot at 85 C, 1.98 V; ss_cold at 85 C, 1.62 V | schematic (bias cell) | kick | met |
| Iw return 40 us after EN less the bleed, the same ends | at most 1 nA | 0.0105 nA | ss_cold at 85 C, 1.98 V | schematic (bias cell) | kick | met |
| Averaging-loop phase margin, 125 mV DC input | at least 55 deg | 154.3 deg | ss_cold | extracted core | loop | met |
| Rectifier amplifier phase margin, least over signal current | at least 45 deg | 47.21 deg | ff_hot | schematic (rect alone) | rect_loop | met |
| Output amplifier phase margin, least over copy current | at least 45 deg | 71.07 deg | ss_cold | schematic (core amplifier and copies) | out_loop | met |
| Iout/2 copy loop phase margin, opened at pr, least over 12.5 to 250 mV DC and TEST | at least 45 deg | 69.16 deg | ss_cold | extracted core | copy_loop | met |
| Iout/2 copy loop phase margin as above, each corner at 1.62 and 1.98 V and at -20 and 85 C | at least 45 deg | 63.48 deg | ff_hot at -20 C, 1.98 V | extracted core | copy_loop | met |
| Ring at pr 1 to 1.2 us after a 1 uA, 2 ns IXT kick at the trim point | at most 1 % of the kick's swing | 0 % | every corner | extracted core | copy_ring | met |
| Output noise, 125 mV DC input, 10 Hz to 100 kHz | at most 20 nA | 1.876 nA | ff_hot | extracted core | noise | met |
| Output noise (stretch) | at most 10 nA | 1.876 nA | ff_hot | extracted core | noise | met (stretch) |
| Supply current, full-scale input, typical | at most 270 uA | 207.7 uA | tt | extracted core | rms | met |
| Model against transistors, 500 kHz, % of reading | at most 1.5 % | 0.946 % | ff_hot | model against extracted core | model | met |
| Logic bench failures | at most 0 count | 0 | tt | RTL and model | logic | met |
| Outputs unknown after reset | at most 0 count | 0 | tt | RTL | logic | met |
| Routed logic: violations | at most 0 count | 0 | tt | routed netlist | flow | met |
| Routed logic: worst slack, slow corner | at least 0 ns | 0.600 ns | tt | routed netlist, ss -40 C 1.60 V | flow | met |
| Routed logic: worst slack, fast corner | at least 0 ns | 0.1095 ns | tt | routed netlist, ff -40 C 1.95 V | flow | met |
| Trim point repeat between search and sweep | at most 1 nA | 0 nA | tt | extracted core | core_error | met |
| Trim point repeat, mismatch run | at most 1 nA | no figure for sample 1; 0 nA over the other 19 | tt | extracted core | core_error | missed |
| RMS error, 35 kHz, 250 mV peak, typical | at most 3 % | 0.420 % | tt | extracted core | rms_low | met |
| RMS error, 35 kHz, 250 mV peak | at most 5 % | 0.420 % | tt | extracted core | rms_low | met |
| RMS error, 35 kHz, 250 mV peak, mismatch run | at most 3 % | no figure for sample 1; 1.13 % over the other 19 | tt sample 1; sample 16 | extracted core | rms_low | missed |
| Supply current with EN low, full-scale input | at most 1 uA | 0.00471 uA | ff_hot | extracted core | pd | met |
| Filter pole, typical | 800 to 970 Hz | 887.3 Hz | tt | schematic (filter) | lpf | met |
| Filter pole | 650 to 1250 Hz | 724.7 to 1114.7 Hz | ss_cold, ff_hot | schematic (filter) | lpf | met |
| RMS error, 500 kHz, 25 mV peak, typical | at most 3 % | 12.85 % | tt | extracted core | rms_small | missed |
| RMS error, 500 kHz, 25 mV peak | at most 5 % | 18.83 % | ss_cold | extracted core | rms_small | missed |
| RMS error, twelve in-phase tones 40 to 480 kHz, 250 mV peak | at most 5 % | 14.92 % | ss_cold | extracted core | crest | missed |
| Core error after a null at the corner, drawn core alone, Iw 10 uA, Ix 1-15 uA DC | at most 0.3 uA | 0.179 uA | ff_hot | extracted core alone | core (signoff/core.toml) | met |

The model's own crest-factor and dynamic-range figures are in
`doc/model_sweeps.rst` (`make model`, model), and the datasheet sets them
beside the transistors' figures.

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
sign-off run (it needs gnuplot).

The commands below serve the control logic and the real-number model.

```
make rtl
make logic
make flow
make model
make model_parameters
```

`make rtl` compiles the control logic `rtl/issrim_ctl.sv` for Icarus, as the
start-up bench loads it into ngspice's d_cosim. `make logic` runs the logic's
reset test and its self-checking bench around the real-number model. `make
flow` runs the stock OpenROAD flow on the control logic under `build/flow` and
prints its violations, slack at the slow and fast corners, cell count and
area. `make model` runs the model's crest-factor and dynamic-range sweeps at
tt, ss_cold and ff_hot from the committed parameter files
`model/issrim_<corner>.svh`, and writes `doc/model_sweeps.rst` and the model's
plots (it needs gnuplot). `make model_parameters` copies those parameter files
from the model bench's last sign-off run (`RUN=` names another run's spec
folder).

## 3 Tools

The project needs the tools below, all found on the PATH. signoff is the
project's sign-off, and only a last line of SIGNOFF PASS is signed off.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice (45) | every simulation, driven in pipe mode by the Tcl benches; its d_cosim library (ivlng) runs the control logic in the start-up bench |
| tclsh (8.6) | benches, trim search, model bench, sweeps and tests |
| GNU make | the commands above |
| Magic (8.3) | the drawn core, its DRC and its extraction |
| netgen | LVS of the drawn core |
| Icarus Verilog (iverilog, vvp) | the control logic and the real-number model |
| OpenROAD flow under `$FLOW_HOME` (yosys, openroad), platform sky130hd | synthesis, placement and routing of the control logic |
| gnuplot | the plots of `make plots` and `make model`, outside CI |
| KLayout | the layout plot (`layout/plot.py`), outside CI |
| SKY130 kit under `$PDK_ROOT` | nfet_01v8_lvt, pfet_01v8, res_high_po and cap_mim_m3_1 models, Magic's device generators and netgen's setup, and the sky130_fd_sc_hd libraries |

`.ci/run` installs Tcl, make, Magic, netgen and Icarus from Debian's packages
where they are missing, checks that ngspice with its d_cosim library, signoff,
yosys, openroad, the kit and the flow are there, and calls `make test`.

## 4 Files

| Folder | Content |
|---|---|
| `spice/` | one hand-written subcircuit a cell, and `issrim.spice` with their instances |
| `rtl/` | the control logic `issrim_ctl`, synthesisable SystemVerilog |
| `model/` | the real-number model, one module a block, its benches and its parameter files (generated by the model bench) |
| `benches/` | ngspice decks of the sign-off benches; `benches/blocks/` holds each cell's own block benches, `benches/logic/` the logic's Icarus benches |
| `flow/` | the OpenROAD flow's configuration and script for the control logic |
| `tcl/` | the converter benches, the copy loop bench, the trim search, the model bench and sweeps, the measurements, the report readers and the plot writer |
| `layout/` | the Magic script that draws the core, its DRC, extraction and LVS setups, and the plot script |
| `signoff/` | the sign-off configurations of the macro and of the drawn core, the locked limits and the pending list |
| `tests/` | tests of the trim searches, measurements and readers, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes, the crossings table and the model sweeps; `doc/plots/` holds the plots drawn by `make plots` and `make model` and the layout plot drawn by `layout/plot.py` |
