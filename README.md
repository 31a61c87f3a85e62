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

RESULTS_TABLE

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
its residual. `make unit` runs the project's own tests alone. `make layout`
and `make model` are not built yet and stop with a message.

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
| `doc/` | datasheet, design review and design notes |
