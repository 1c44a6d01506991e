# rutsa

rutsa is a 64-word by 4-bit single-port SRAM hard macro for register files on SKY130 (sky130_fd_pr devices, 1.8 V core, 1.62 to 1.98 V, -40 to 105 C). A read starts at the rising clock edge and is ended by the sense amplifiers themselves. Each amplifier is a current-mirror type that keeps tracking the data-line split instead of latching it, and a detector on its outputs cuts its current once an output has swung far enough, then a NOR of the four pd signals turns the wordline and the sense enable off. The technique follows Lai and Huang, "A Resilient and Power-Efficient Automatic-Power-Down Sense Amplifier for SRAM Design" (IEEE Transactions on Circuits and Systems II, October 2008), Sections III and IV.

```
 csb web addr din vhl_sel                      16 x 16 array of 6T cells, bitline precharge
        |                                      wl[15:0] ===================================  dummy wordline
  input latches --> predecode --> row NOR + driver ==>  |  |  |  |  ...  |  |  |  |         (wl_off)
        |                           ^ wlen             bl/blb, 4:1 transmission-gate mux a bit     |
 clk --> control: pre_b, wlen, se, wdrv, done latch <--+-- fb = NOR(pd[3:0])  <-----+               |
            ^   ^                                      data lines dl/dlb             |               |
            |   +-------------- wl_off ----------------|-----------------------------|---------------+
            |                                     write driver   sense amplifier ---> detector --> pd[b]
            |                                                         |
            +---------------------------------------------------- dout latch --> dout[b]      (x4)
```

The input latches close one gate after the clk pin and open only once the far-end dummy wordline is off, and each pin passes an inverter ahead of its latch, so pins may come from flops on the same clock. The amplifier has two halves in opposite sense, each an nfet_01v8 pair over a pfet_01v8_lvt mirror with its own tail gated by se and pd. Every threshold after it, the two data gates of the dout latch and the four Schmitt buffers of the detector, is a replica of the pair device: an nfet_01v8 whose source is the output it watches, whose gate is the opposite output, and whose drain is loaded by a copy of its own half's mirror current. Its trip therefore follows the amplifier's zero-split floor at every corner, and its size sets how far below that floor it trips. vhl_sel selects the upper Schmitt pair (earlier pd, less energy) or the lower one (later pd, more margin). One sense slice (four column-mux cells, the amplifier, the four threshold cells and the detector) is drawn by layout/slice.tcl, and every bench simulates that slice extracted inside the schematic array. A power-on self-test (rtl/post.sv) writes and reads a checkerboard and its inverse after reset with the upper pair, falls back to the lower pair on any error, and then hands the pins to the system, and a real-number SystemVerilog model (model/rutsa.sv) builds the access time from block runs at each corner. doc/datasheet.rst is the reference manual, doc/design_review.rst the review table, and doc/design_notes.rst every design failure met so far.

## Results

The figures below come from `.ci/run` on a clean clone of commit 48d140a on 2026-12-26, which ended in SIGNOFF OPEN for the macro and SIGNOFF PASS for the drawn slice. The CI run of b8d69f2, whose circuits, benches and configurations are the same, gave identical figures. Every macro bench simulates the sense slice extracted from its layout (capacitance only), inside a schematic array, control and decoders with junction areas and estimated wire loads; signoff labels those rows "on the schematic" because the cells around the slice are schematics. The worst corner is the one the row's limit bears hardest on, over every corner and vhl_sel value that the row names. The schematic column gives the same row on the schematic slice of an earlier sizing, from `signoff sim --schematic` runs (design notes, amplifier sizing).

| row | tt | worst | where | limit | status | schematic slice |
|---|---|---|---|---|---|---|
| access time, clk to dout (ns) | 3.03 | 4.91 | ss_cold at 105 C | at most 5.0 | met | |
| access time at typical, stretch (ns) | 3.03 | | tt | at most 3.5 | met | |
| bits read wrong, readwrite | 0 | 0 | every corner, both vhl_sel | 0 | met | |
| bits read wrong, checkerboard and inverse on row 15 | 0 | 0 | every corner | 0 | met | |
| pd after dout valid (ps) | 2575 | 2156 | ff_hot, vhl_sel 1 | at least 200 | met | 636 at ff_hot, vhl_sel 1 |
| pd after dout valid, 30 seeds (ps) | | 3352 | ss_cold, vhl_sel 1, seed 20 | at least 200 | met | 668 |
| bits read wrong, 30 seeds | | 0 | ss_cold | 0 | met | 0 |
| pd falls other than once a read | 0 | 0 | every corner | 0 | met | 0 |
| sense supply 3 ns after pd (uA) | | 0.71 | ff_hot | at most 0.5 | missed, listed | 0.29 |
| offset sigma, 50 seeds (mV) | 8.32 | 10.28 | ss_cold | at most 12 | met (schematic amplifier) | |
| read energy at 50 MHz (pJ) | 7.65 | | tt, vhl_sel 1 | at most 3.0 | missed, listed | |
| sense energy against the held-on baseline, stretch (%) | 186 | | tt | at most 40 | missed, listed | |
| errors after the supply ramp | 0 | 0 | every corner | 0 | met | |
| model's access time against the transistors (%) | 5.4 | 6.9 | fs_cold | at most 10 | met (model) | |
| failed checks of the self-test bench | 0 | | | 0 | met (model) | |
| self-test outputs unknown after reset | 0 | | | 0 | met | |
| self-test flow: violations | 0 | | | 0 | met | |
| self-test flow: setup slack, slow and fast (ns) | | 12.666, 14.338 | | at least 0 | met | |
| self-test flow: hold slack, slow and fast (ns) | | 0.161, 0.126 | | at least 0 | met | |
| pd falls and dout changes with no wordline | 0 | 0 | every corner, and 30 seeds at ss_cold | 0 | met (own row) | 0 |
| pd after dout at ff, 1.98 V, -40 C (ps) | | 1619 | vhl_sel 1 | at least 200 | met (own row) | 388 |
| latches open after the far wordline is off (ps) | 583 | 418 | ff_hot | at least 0 | met (own row) | 419 |
| pd's highest level while the keeper holds it (V) | 0.064 | 0.081 | sf_hot, vhl_sel 0 | at most 0.18 | met (own row) | |
| bits read wrong with every pin from a flop clocked 100 ps ahead | 0 | 0 | every corner | 0 | met (own row) | |
| slice resolve delay, drawn slice alone (ns) | 0.86 | 1.05 | ss_cold, vhl_sel 0 | at most 1.1 | met (slice configuration) | |

The drawn slice is what sets most of these figures. It is 16 um wide, at the pitch of four columns, and stacks the four threshold cells, the amplifier and the detector, so its amplifier outputs carry about 9.5 fF of wire, the mirrors 10.5 fF, se 22 fF and pd 19 fF, where the schematic first assumed 2 fF. The amplifier outputs fall on the tail current, and the replica thresholds run on the charge that their outputs can sink, so the detector takes 3.9 ns at tt (slice configuration, vhl_sel 0) and the amplifier stays on until pd falls. The access time keeps 86 ps of margin at ss_cold and 105 C, while the read energy and the current 3 ns after pd miss on the extracted slice and stand in signoff/pending with their attempts in the design notes. The sense-energy ratio compares the extracted slice with a held-on baseline amplifier that is simulated without wiring, so it reads worse than the two circuits differ.

The real-number model reads 4.8 to 6.9% short of the transistors at every corner, mostly in its bitline term (datasheet, Real-number model). The self-test passes its bench around the model in every case, including a single failing bit, and its routed block has no violation and positive slack at both corners.

Four planted faults are caught: the data gates wired to the swapped amplifier outputs fail pd_after_data, the self-test's compare that ignores dout[3] fails post_bench, the first input pair drawn A B A A instead of A B B A fails the slice's LVS, and the amplifier's tail device entered at L=1.5 instead of 1 in the schematic and the layout fails the slice's resolve row (1.46 ns at ss_cold) and moves the model's resolve delay.

`signoff run --release`, tried once on a clean clone of b8d69f2, ended in SIGNOFF FAIL for the macro, because the read energy and the current 3 ns after pd miss and carry no record of attempts in the lock, and in SIGNOFF PASS for the drawn slice. No release is cut.

## Integration accuracy

Every transient runs with gear integration, KLU and device bypass, at a maximum step of 50 ps (energy, sense), 70 ps (readwrite, column) or 200 ps (zerosplit, whose rows count pd falls and dout changes). The benches whose rows are counts of errors run at a relative tolerance of 3e-3, at 100 ps (startup, hold) or 200 ps (checkerboard, whose dout is sampled about 15 ns after it settles). `make reference` runs readwrite, column and energy at tt, 27 C and vhl_sel 0 with these settings and again with gear at a 20 ps step and no bypass, and compares every printed figure: a delay must lie within 10 ps of the reference and any other figure within 1%.

The run recorded here was made on the circuit of commit 741b1b6 with the sense slice extracted, the column bench at 70 ps (its settings run of `make reference` was at 50 ps, and the 70 ps run of the same point was compared in its place with tcl/reference.tcl). It compared 50 figures, and 11 lie outside their bound, so the accuracy stands on signoff/pending.

| figure | settings | reference | difference |
|---|---|---|---|
| access time, tacc_ns (ns) | 3.0266 | 3.0344 | -7.8 ps |
| clk to wlen, t_wlen_ns (ns) | 0.4735 | 0.4625 | +11 ps, outside |
| clk to far wordline, t_wl15_ns (ns) | 0.6358 | 0.6296 | +6.2 ps |
| clk to data-line split, t_split_ns (ns) | 0.8044 | 0.8120 | -7.6 ps |
| clk to falling output, t_sa_ns (ns) | 2.1598 | 2.1730 | -13.2 ps, outside |
| clk to dout, t_dout_ns (ns) | 2.8864 | 2.9142 | -27.8 ps, outside |
| pd after dout, pd_margin_ps (ps) | 3048.1 | 3046.9 | +1.2 ps |
| latches open after the far wordline, write_guard_ps (ps) | 582.9 | 584.4 | -1.5 ps |
| sense supply 3 ns after pd, sa_off_ua (uA) | 0.5130 | 0.5173 | -0.8% |
| pd while latched, pd_low_v (V) | 0.0653 | 0.0729 | -10.4%, outside |
| read energy, read_pj (pJ) | 7.650 | 7.657 | -0.1% |
| slices' share at vhl_sel 1 (pJ) | 4.603 | 4.598 | +0.1% |
| input latches' share at vhl_sel 0 (pJ) | 0.0422 | 0.0412 | +2.4%, outside |

The other outside figures are the input latches' share at vhl_sel 1, the row decoder's share at vhl_sel 1 (-1.1%) and the control block's two smallest shares at both vhl_sel values (0.05 pJ and 0.6 fJ). Every read and error count agrees. t_dout_ns is the first timed read's dout crossing, while the access row's figure (tacc_ns, the worst edge of every read of word 63) lies within 8 ps. The settings took 176 s of analysis for the readwrite run and the reference 480 s. An earlier comparison on the schematic slice of the first circuit is in the design notes (integration method and step).

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specified ranges, with vhl_sel at 1 and at the crossing's own temperature. The resistor and capacitor corners change nothing in the macro, whose capacitors are plain wire estimates and extracted wire, so the two tt rows agree.

| crossing | zero-split floor (V) | column errors, misfires | pd after dout (ps) | sense supply 3 ns after pd (uA) | pd while latched (V) | latches after wordline off (ps) | zerosplit pd falls, dout changes, lowest output (V) | readwrite errors, access (ns) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 0.709 | 0, 0 | 4200 | 3.37 | 0.179 | 805 | 0, 0, 0.548 | 0, 4.75 |
| sf, 1.62 V, -40 C | 0.515 | 0, 0 | 2988 | 16.93 | 0.039 | 975 | 0, 0, 0.463 | 0, 3.51 |
| ff, 1.62 V, 105 C | 0.723 | 0, 0 | 2830 | 0.71 | 0.071 | 559 | 0, 0, 0.566 | 0, 3.36 |
| fs, 1.98 V, 105 C | 0.962 | 0, 0 | 2612 | 0.89 | 0.085 | 448 | 0, 0, 0.789 | 0, 2.86 |
| ff, 1.98 V, -40 C | 0.859 | 0, 0 | 1614 | 0.29 | 0.046 | 458 | 0, 0, 0.682 | 0, 1.93 |
| tt, resistors and capacitors high | 0.785 | 0, 0 | 2560 | 0.55 | 0.067 | 586 | 0, 0, 0.613 | 0, 2.95 |
| tt, resistors and capacitors low | 0.785 | 0, 0 | 2560 | 0.55 | 0.067 | 586 | 0, 0, 0.613 | 0, 2.95 |

Every crossing reads without error, with pd falling once a read and never with the wordline held off. pd's level while latched stays within 0.18 V at every crossing, with 0.179 V at ss, 1.62 V, 105 C. At that crossing with vhl_sel at 0, pd falls only about 70 ps before the clock does, in a reviewer's column run of the same circuit (design review, row Y2). The sense supply 3 ns after pd, whose limit is stated at ff_hot alone, reads 16.9 uA at sf, 1.62 V, -40 C and 3.4 uA at ss, 1.62 V, 105 C, where pd falls so late that the window reaches the clock fall and the precharge behind it. At the hot crossings it reads 0.71 to 0.89 uA, from the slow recovery of the threshold cells' y nodes, as at ff_hot. The crossings stand on signoff/pending with these figures. Every run was made on the circuit of commit 741b1b6.

## Sign-off

rutsa needs `signoff`, the sign-off command installed on this kind of machine (`signoff help`). It judges every row of the specification from the project's benches, at the locked corners and with mismatch where the rows ask for it, and judges the drawn slice (DRC in the kit's KLayout deck and in Magic's full rules, netgen LVS, its resolve row) in signoff/slice.toml. The model, the self-test's bench and reset test, and its OpenROAD flow are command benches of the macro's configuration. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints, and no release is cut while a row of the specification stands there. The self-test needs Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts (FLOW_HOME), which .ci/run checks for.

## Set-up and tests

    bash .ci/run      # installs what is missing (make, tcl8.6, rsync), checks the machine's tools, runs make test and prints its CPU time
    make test         # tclsh tests, signoff run on every configuration in signoff/, the pending list

`make` builds the netlists, the slice layout and the stimuli and runs the readwrite bench at tt, printing the access time and the error count. The slice's leaf cells (amplifier, threshold cells, detector, column mux) and the dout latch are drawn xschem schematics and are their own sources. `make schematics` types out the other leaf schematics from their device tables in xschem/devices/, and `make regular` the regular hierarchy netlists; both outputs are committed.

Outside CI:

| target | what it runs |
|---|---|
| `make reference` | the integration settings against a fine-step reference |
| `make crossings` | each block's shortest bench at the crossings of the specified ranges |
| `make setup-hold` | the setup and hold search of the pins at every corner |
| `make idle` | the idle current at every corner, with the clock stopped once the macro has settled |
| `make noise` | the amplifier's input-referred noise estimate from .noise at tt and ss_cold |
| `make sense-sweep` | the sense bench at six clock periods at tt |
| `make model-sweep` | the model's block runs over supply and temperature at tt, and its plot |
| `make plots RUNS=FOLDER` | the datasheet's plots from a sign-off run folder and the sense sweep (python3 with matplotlib) |
| `make slice_plot` | the slice layout plot |

## Tree

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics: the slice's cells and the dout latch drawn, the others typed out by tcl/schematic.tcl from the device tables in xschem/devices/, which carry the reason for each size |
| spice/ | the levels above: column, array and row decoder (typed out by tcl/netlists.tcl), sense slice and macro top (hand-written) |
| layout/ | the Magic script that places and wires the sense slice, and its plot script |
| model/ | the real-number SystemVerilog model of the macro and its access testbench |
| rtl/ | the power-on self-test |
| flow/ | the self-test's OpenROAD configuration, constraints and flow script |
| benches/ | plain ngspice decks, their sequences (.seq), the macro, column and timing fixtures, the model's block decks, the self-test's testbenches, and the configurations of the targets outside CI |
| tcl/ | measurement helpers (wave, sequence, readcheck, columncheck, reference), stimulus and pattern generators, the setup-hold search, the model and self-test benches |
| tests/ | tclsh tests of the helpers, their cases, and the planted faults |
| signoff/ | the macro's and the slice's configurations, the locked limits copied from the lock, and the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts |

## Simulation time

The run above took 182.2 CPU-minutes in all, 157.6 of them in ngspice's own analysis counts, and 93.4 minutes of wall time on eight cores with at most two runs at once and nothing else on the machine, as .ci/run printed them. That is over the 180 CPU-minutes within which CI lands on a two-core machine, and the overrun stands on signoff/pending. The model bench, the self-test's flow and the energy bench's two writes added about 12 CPU-minutes to the 161.8 of the CI run of ab1e100, and the column fixture's heavier se load about 3. The CI run of b8d69f2 took 182.5 CPU-minutes with a release run and other runs beside it.

Counts are ngspice's own (rusage), one thread a run.

| bench | analysis time a run (s) | runs in CI | CPU-minutes |
|---|---|---|---|
| readwrite | 136 to 187 | 21 | 55.3 |
| checkerboard | 609 to 673 | 5 | 52.9 |
| column | 11 to 22 | 73 | 18.6 |
| zerosplit | 7 to 18 | 70 | 11.4 |
| model (block runs and the macro's six accesses) | 69 to 79 | 5 | 6.3 |
| hold | 67 to 79 | 5 | 6.0 |
| startup | 61 to 69 | 5 | 5.3 |
| energy (both vhl_sel values) | 209 | 1 | 3.5 |
| column runs of the planted fault | 0 to 22 | 11 | 2.4 |
| sense (both vhl_sel values) | 69 | 1 | 1.2 |
| slice configuration and its fault | | 12 | 1.0 |
| offset | DC only, under 0.1 | 250 | 0.0 |

The self-test's flow took about 2 CPU-minutes of OpenROAD and Yosys, and its Icarus benches seconds. The whole macro takes about 4.5 s of CPU a cycle in the checkerboard, whose 137.5 cycles at five corners are the second largest share. signoff runs the readwrite deck at 21 points, and five of them are the same simulation under two names (a corner at its own temperature with vhl_sel 0, once for the access row and once for the function row), about 13 CPU-minutes. The rest, about 25 minutes outside the analyses, goes mostly to the netlist expansion at the start of each of some 450 ngspice runs, the layout checks, the flow and the checkers.

Every whole-macro run holds about 2.4 GB, so `make test` also lets signoff run only as many at once as free memory allows.
