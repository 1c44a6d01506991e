# rutsa

rutsa is a 64-word by 4-bit single-port SRAM hard macro for register files on SKY130 (sky130_fd_pr devices, 1.8 V core, 1.62 to 1.98 V, -40 to 105 C). A read starts at the rising clock edge and is ended by the sense amplifiers themselves. Each amplifier is a current-mirror type that keeps tracking the data-line split instead of latching it, and a detector on its outputs cuts its current once an output has swung far enough, then a NOR of the four pd signals turns the wordline and the sense enable off. The technique follows Lai and Huang, "A Resilient and Power-Efficient Automatic-Power-Down Sense Amplifier for SRAM Design" (IEEE Transactions on Circuits and Systems II, October 2008), Sections III and IV.

```
 csb web addr din vhl_sel                       16 x 16 array of 6T cells, precharge by column position
        |                                       wl[15:0]_[3:0] ==============================  dummy wordline
  input latches --> predecode --> row select + local NOR and driver ==> |  |  |  ...  |  |   (wl_off)
        |             csel_b[3:0], pre_b[3:0] ^       bl/blb, 4:1 transmission-gate mux a bit      |
 clk --> control: pre_b, wlen, se, wdrv, done latch <--+-- fb = NOR(pd[3:0])  <-----+                |
            ^   ^                                      data lines dl/dlb             |                |
            |   +-------------- wl_off ----------------|-----------------------------|----------------+
            |                          write driver   sense amplifier --> Schmitt buffers --> NAND --> pd[b]
            |                                                 |
            +------------------------------------------- dout latch --> dout[b]      (x4)
```

The input latches close one gate after the clk pin and open only once the far-end dummy wordline is off, and each pin passes an inverter ahead of its latch, so pins may come from flops on the same clock. Each row's wordline is split into four local wordlines, one for each column position (columns c, c + 4, c + 8 and c + 12), so a read opens the four addressed cells only, and the bitline precharge of a position turns off only while that position is addressed. The dummy wordline hangs on a scaled replica of a column-select line, so it falls after the slowest local wordline. The amplifier has two halves in opposite sense, each an nfet_01v8 pair over a pfet_01v8_lvt mirror with a tail of its own: a long always-on device over a short se switch and a foot driven by pd. A Schmitt buffer sits directly on each output. At vhl_sel 0 a switch adds a second feedback device, which lowers the buffer's falling trip (later pd, more margin), and at vhl_sel 1 only the first acts (upper trip, earlier pd). A high-skew NAND of the two buffers fires a dynamic inverter that se precharges and a keeper holds low once it falls, and pd cuts both tails; every reset waits for se to fall. The dout latch's data gates are replicas of the pair device, so their threshold follows the amplifier's zero-split floor and dout moves before pd. The slice is drawn compact (layout/slice.tcl, 16.00 by 47.62 um), checked in a configuration of its own, and every bench of the macro simulates it extracted. A power-on self-test (rtl/post.sv) writes and reads a checkerboard and its inverse after reset with the upper trip, falls back to the lower one on any error, and then hands the pins to the system, and a real-number SystemVerilog model (model/rutsa.sv) builds the access time from block runs at each corner. doc/datasheet.rst is the reference manual, doc/design_review.rst the review table, and doc/design_notes.rst every design failure met so far.

## Results

The figures below come from `.ci/run` on a clean clone of commit b1be74e on 2026-12-26 (CI=true, an empty HOME, six sign-off runs at once on eight cores), which ended in SIGNOFF OPEN for the macro, with read_energy and sa_current_after_pd the rows of the specification that failed, and SIGNOFF PASS for the slice (DRC in the kit's KLayout deck and in Magic's full rules, netgen LVS, pex, its resolve row and its two faults), with every planted fault caught. .ci/run exited 0. The commits after b1be74e change the documents, the plots and the reasons in signoff/pending, and two pieces of code with their figures unchanged: the netlist typer writes every scaled wire capacitor through one helper (the typed-out netlists are the same), and the model bench compiles its Icarus bench once for both vhl_sel values (its figures at tt are the same as in the CI run); for these a clean-clone build, the Tcl tests and the model bench at tt were run, not another CI run. Every bench simulates the compact drawn slice extracted (capacitance only) in each bit position, inside the schematic array, control and decoders with junction areas and estimated wire loads. The worst corner is the one the row's limit bears hardest on, over every corner, temperature, vhl_sel value and seed that the row names. Rows below the self-test's are the project's own.

| row | tt | worst | where | limit | status |
|---|---|---|---|---|---|
| access time, clk to dout (ns) |  | 4.236 | ss_cold at 105 C | at most 5.0 | met |
| access time at typical, stretch (ns) | 2.580 | 2.580 | tt | at most 3.5 | met, stretch |
| bits read wrong, readwrite at typical | 0 | 0 | tt | at most 0 | met |
| bits read wrong, readwrite | 0 | 0 | every corner, both vhl_sel | at most 0 | met |
| bits read wrong, checkerboard and inverse on row 15 | 0 | 0 | every corner | at most 0 | met |
| pd after dout valid (ps) | 1161.8 | 868.0 | ff_hot vhl_sel 1 | at least 200 | met |
| pd after dout valid, 30 seeds at ss_cold (ps) |  | 1563.4 | ss_cold vhl_sel 1 sample 20 | at least 200 | met |
| bits read wrong, 30 seeds at ss_cold |  | 0 | every seed | at most 0 | met |
| pd falls other than once a read | 0 | 0 | every corner, both vhl_sel | at most 0 | met |
| sense supply 3 ns after pd (uA) |  | 0.516 | ff_hot | at most 0.5 | missed, listed |
| offset sigma, 50 seeds (mV) |  | 9.84 | ss_cold, sigma of 50 samples | at most 12 | met |
| read energy at 50 MHz (pJ) | 4.913 | 4.913 | tt | at most 3.0 | missed, listed |
| sense energy against the held-on baseline, stretch (%) | 94.56 | 94.56 | tt | at most 40 | missed, stretch, listed |
| errors after the supply ramp | 0 | 0 | every corner | at most 0 | met |
| model's access time against the transistors (%) | 3.629 | 5.107 | fs_cold | at most 10 | met |
| failed checks of the self-test bench | 0 | 0 |  | at most 0 | met |
| self-test outputs unknown after reset | 0 | 0 |  | at most 0 | met |
| self-test flow: violations | 0 | 0 |  | at most 0 | met |
| self-test flow: setup slack, slow (ns) | 12.67 | 12.67 |  | at least 0 | met |
| self-test flow: setup slack, fast (ns) | 14.34 | 14.34 |  | at least 0 | met |
| self-test flow: hold slack, slow (ns) | 0.1611 | 0.1611 |  | at least 0 | met |
| self-test flow: hold slack, fast (ns) | 0.1261 | 0.1261 |  | at least 0 | met |
| pd falls with no wordline | 0 | 0 | every corner, both vhl_sel | at most 0 | met |
| dout changes with no wordline | 0 | 0 | every corner, both vhl_sel | at most 0 | met |
| pd falls with no wordline, 30 seeds at ss_cold |  | 0 | every seed | at most 0 | met |
| dout changes with no wordline, 30 seeds at ss_cold |  | 0 | every seed | at most 0 | met |
| pd falls with no wordline, 30 seeds at fs_cold, vhl_sel 1 |  | 0 | every seed | at most 0 | met |
| dout changes with no wordline, 30 seeds at fs_cold, vhl_sel 1 |  | 0 | every seed | at most 0 | met |
| bits read wrong, 30 seeds at fs_cold, vhl_sel 1 |  | 0 | every seed | at most 0 | met |
| pd after dout valid, 30 seeds at fs_cold, vhl_sel 1 (ps) |  | 1277.4 | fs_cold vhl_sel 1 sample 20 | at least 200 | met |
| pd after dout at ff, 1.98 V, -40 C (ps) |  | 726.1 | ff_hot at -40 C vhl_sel 1 | at least 200 | met |
| upper trip below the floor, 50 seeds (mV) | 373.5 | 268.6 | ss_cold sample 3 | at least 0 | met |
| upper trip below the floor, in estimated trip sigmas | 49.26 | 34.37 | ss_cold | at least 4 | met |
| the same at fs_cold, 1.98 V |  | 59.03 | fs_cold 1.98 V | at least 4 | met |
| slice resolve delay (ns) | 0.807 | 1.000 | ss_cold | at most 1.1 | met |
| resolve skew of the two halves (ps) | 50.0 | 55.0 | ss_cold vhl_sel 0 | at most 100 | met |
| latches open after the far wordline is off (ps) | 777.1 | 496.7 | ff_hot vhl_sel 0 | at least 0 | met |
| pd's highest level while the keeper holds it (V) | 0.0395 | 0.0519 | ff_hot vhl_sel 1 | at most 0.18 | met |
| bits read wrong with every pin from a flop clocked 100 ps ahead | 0 | 0 | every corner | at most 0 | met |

On the drawn slice the Schmitt detector fires pd 2.01 ns (vhl_sel 0) and 1.87 ns (vhl_sel 1) after the falling output crosses half the supply at tt, and 3.02 and 2.87 ns at ss_cold (slice bench), against 1.20 and 1.14 ns at tt on the schematic slice with its estimated wire (CI run of f8d0310). The drawing carries more wire than the estimates on every net (below), and the slower detector keeps the amplifiers on longer. So the read energy rose from 3.83 to 4.91 pJ (each slice from 0.35 to 0.56 pJ), the power-down slice's sense supply takes 0.528 pJ a read against 0.559 pJ for the held-on baseline carrying the same extracted wire (94.6% at vhl_sel 0, 91.0% at vhl_sel 1), and the current 3 ns after pd reads 0.516 uA at ff_hot against 0.5 uA. Both rows stand on signoff/pending; the wire of the detector's own nets (both Schmitt buffers, the nand and the dynamic inverter) takes 0.74 ns of its delay at tt (design notes, where the drawn slice's detector loses its time). The access time at ss_cold and 105 C is 4.24 ns, inside the aim of 4.5 ns that allows for wire capacitance which signoff's capacitance corner leaves nominal, and the pd margin is at least 726 ps everywhere, so its aim of 400 ps holds.

The compact slice measures 16.00 by 47.62 um, 45% of the previous drawing's 16.00 by 106.98 um. Its extracted wire (ground and coupling, `signoff extract signoff/slice.toml slice`) against the schematic's estimates, in fF:

| net | estimate | drawn |
|---|---|---|
| sa_out, sa_outb | 5 | 8.5, 8.9 |
| mirror, mirrorb | 5 | 6.9, 6.6 |
| se | 11 | 13.8 |
| pd | 10 | 12.0 |
| dl, dlb | 11 | 13.7, 13.4 |

The upper trip sits at least 269 mV below the zero-split floor in DC over 50 seeds at every corner, about 34 times the buffer's estimated trip sigma at ss_cold and 59 times at fs, 1.98 V.

Planted faults: the dout latch's data gates wired to the swapped amplifier outputs fail pd_after_data, the self-test's compare that ignores dout[3] fails post_bench, the amplifier's first long tail device entered at L=1.5 instead of 1 fails slice_resolve_skew and the slice's resolve row (on the schematic slice it moved the model's resolve delay at tt from 0.661 to 0.860 ns), and the slice's first mirror drawn out of order fails the slice's LVS. The macro's configuration caught its three faults and the slice's its two. `signoff run --release` has not been tried on this circuit. The last try, on b8d69f2, ended in SIGNOFF FAIL for the macro. No release is cut.

## Integration accuracy

Every transient runs with gear integration, KLU and device bypass, at a maximum step of 70 ps (readwrite, column), 100 ps (energy) or 50 ps (sense). The benches whose rows are counts of errors run at a relative tolerance of 3e-3, at 100 ps (startup, hold) or 200 ps (checkerboard, whose dout is sampled about 15 ns after it settles). `make reference` runs readwrite, column and energy at tt, 27 C and vhl_sel 0 with these settings and again with gear at a 20 ps step and no bypass, and compares every printed figure: a delay must lie within 10 ps of the reference and any other figure within 1%.

On the extracted slice it ran on commit 4cf68f0 (`make reference`) and compared 70 figures, of which 20 lie outside their bound. Every delay, margin and error count is within it: tacc reads 4.1 ps short (2.580 against 2.584 ns), t_sa 9.1 ps long and the column's pd margin 2.6 ps short. The current 3 ns after pd reads 5.4% low (0.629 against 0.664 uA at tt), pd while latched 19 mV low, and 18 of the 54 energy figures lie 1.1 to 14% off, the largest share on wdrv, whose energy is about 1 fJ. The read energy reads 0.2% low (4.913 against 4.923 pJ). So the settings read the current after pd about 5% low, and if the same error holds at ff_hot, the row's 0.516 uA there would be about 0.54 uA at the fine step.

The run before, on the schematic slice with estimated wire (readwrite and energy on commit 2d1b06d, the column bench on 152b0a5), had t_sa 12.3 ps late and the column's pd margin 22.1 ps short, with 30 of the 54 energy figures off by 1 to 8%.

## Crossings

`make crossings` runs the offset bench, and the column and readwrite benches with the upper threshold pair, once at each crossing of the specified ranges at its own temperature, and then the column and readwrite benches at both vhl_sel values with every estimated wire capacitor scaled by wire_scale: 1.15 at ss, 1.62 V, 105 C and 0.85 at ff, 1.98 V, -40 C. signoff's capacitance corner switches the kit's capacitor parameters only, so without this the wire would stay nominal at every corner (tt_rc_high and tt_rc_low read the same figures). It ran on commit 152b0a5, on the schematic slice with estimated wire, before the macro took the drawn slice.

| crossing | readwrite errors, access (ns) | column errors, misfires | pd after dout (ps) | sense supply 3 ns after pd (uA) | pd while latched (V) | latches after wordline off (ps) | pd falls, dout changes with no wordline | lowest output with no wordline (V) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 0, 3.476 | 0, 0 | 686 | 1.32 | 0.036 | 1118 | 0, 0 | 0.636 |
| sf, 1.62 V, -40 C | 0, 2.462 | 0, 0 | 567 | 0.82 | 0.013 | 1439 | 0, 0 | 0.505 |
| ff, 1.62 V, 105 C | 0, 2.324 | 0, 0 | 492 | 0.27 | 0.022 | 671 | 0, 0 | 0.649 |
| fs, 1.98 V, 105 C | 0, 2.118 | 0, 0 | 339 | 0.28 | 0.022 | 569 | 0, 0 | 0.897 |
| ff, 1.98 V, -40 C | 0, 1.373 | 0, 0 | 224 | 0.07 | 0.011 | 534 | 0, 0 | 0.748 |
| tt, high and low res and cap | 0, 2.094 | 0, 0 | 421 | 0.12 | 0.021 | 781 | 0, 0 | 0.691 |
| ss, 1.62 V, 105 C, wire x1.15, vhl_sel 0 and 1 | 0, 3.554 and 3.560 | 0, 0 | 828, 703 | 3.07, 2.47 | 0.038, 0.039 | 1200, 1205 | 0, 0 | 0.645 |
| ff, 1.98 V, -40 C, wire x0.85, vhl_sel 0 and 1 | 0, 1.335 and 1.333 | 0, 0 | 259, 231 | 0.10, 0.07 | 0.013, 0.013 | 490, 492 | 0, 0 | 0.733 |

On that schematic slice every crossing reads without error, with pd falling once a read and never with the wordline held off, and the least pd margin, 224 ps at ff, 1.98 V, -40 C, holds the 200 ps of the row. The sense supply 3 ns after pd, whose limit is stated at ff_hot alone, reads 1.32 uA at ss, 1.62 V, 105 C, and 3.07 uA there with the wire at 1.15, where se falls later after pd and the window holds the outputs' reset. The offset bench's analytical estimate of the offset sigma reads 13.3 mV at sf, 1.62 V, -40 C, where the mirror's share grows as the pair's drain margin goes to -0.20 V, and 4.8 to 7.1 mV at the other crossings. The offset row is judged by 50 Monte Carlo samples at the five locked corners, and no Monte Carlo has run at the crossings.

On the extracted slice, the column and readwrite commands of `make crossings` ran side by side on commit 4cf68f0, the tt crossings and the offset bench left out (the offset bench simulates the schematic amplifier, as on 152b0a5, and the res and cap corners read as tt). signoff's extraction gives the slice's wire at its nominal value, so wire_scale scales the estimated wire outside the slice only. Readwrite ran at the wire corners with vhl_sel 0 at the slow end and 1 at the fast end.

| crossing | readwrite errors, access (ns) | column errors, misfires | pd after dout (ps) | sense supply 3 ns after pd (uA) | pd while latched (V) | latches after wordline off (ps) | pd falls, dout changes with no wordline | lowest output with no wordline (V) |
|---|---|---|---|---|---|---|---|---|
| ss, 1.62 V, 105 C | 0, 4.239 | 0, 0 | 1782 | 28.5 | 0.061 | 1122 | 0, 0 | 0.611 |
| sf, 1.62 V, -40 C | 0, 3.025 | 0, 0 | 1612 | 22.5 | 0.017 | 1446 | 0, 0 | 0.462 |
| ff, 1.62 V, 105 C | 0, 2.864 | 0, 0 | 1300 | 1.35 | 0.047 | 671 | 0, 0 | 0.646 |
| fs, 1.98 V, 105 C | 0, 2.584 | 0, 0 | 992 | 0.73 | 0.060 | 569 | 0, 0 | 0.891 |
| ff, 1.98 V, -40 C | 0, 1.699 | 0, 0 | 726 | 0.13 | 0.021 | 534 | 0, 0 | 0.727 |
| ss, 1.62 V, 105 C, wire x1.15, vhl_sel 0 and 1 | 0, 4.245 (vhl_sel 0) | 0, 0 | 2077, 1786 | 30.7, 29.9 | 0.061, 0.061 | 1198, 1203 | 0, 0 | 0.612 |
| ff, 1.98 V, -40 C, wire x0.85, vhl_sel 0 and 1 | 0, 1.698 (vhl_sel 1) | 0, 0 | 838, 744 | 0.15, 0.12 | 0.024, 0.025 | 490, 492 | 0, 0 | 0.723 |

Every crossing reads without error on the extracted slice, with pd falling once a read and never with the wordline held off, and the access time is at most 4.25 ns. The least pd margin is 726 ps. At the slow, low-supply crossings pd falls so late that 3 ns after it the next precharge has begun, and the sense supply reads 22 to 31 uA there; the row's 0.5 uA is stated at ff_hot alone, where it reads 0.516 uA. The crossings stand on signoff/pending while that figure and the offset at sf, 1.62 V, -40 C are open.

## Sign-off

rutsa needs `signoff`, the sign-off command installed on this kind of machine (`signoff help`). It judges every row of the specification from the project's benches, at the locked corners and with mismatch where the rows ask for it, in signoff/rutsa.toml. The model, the self-test's bench and reset test, and its OpenROAD flow are command benches of that configuration. The drawn slice has a configuration of its own, signoff/slice.toml: DRC in the kit's KLayout deck and in Magic's full rules, netgen LVS against the slice's schematic, and its resolve row on the extracted slice. The macro's benches take the same extracted slice. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints, and no release is cut while a row of the specification stands there. The self-test needs Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts (FLOW_HOME), which .ci/run checks for.

## Set-up and tests

    bash .ci/run      # installs what is missing (make, tcl8.6, rsync), checks the machine's tools, runs make test and prints its CPU time
    make test         # tclsh tests, signoff run on every configuration in signoff/, the pending list
    make test JOBS=2  # the same with at most two sign-off runs at once, for the two-core CPU figure

`make` builds the netlists and the stimuli and runs the readwrite bench at tt, printing the access time and the error count. `make test` runs as many sign-off runs at once as there are cores and as the free memory holds at 3.5 GB each. Every leaf cell is a drawn xschem schematic and is its own source. `make regular` types out the regular hierarchy netlists, which are committed.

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
| `make slice_plot` | the plot of the drawn slice, doc/plots/slice_layout.png |

## Tree

| folder | contents |
|---|---|
| xschem/ | leaf cells as drawn xschem schematics, each device with the reason for its size beside it |
| spice/ | the levels above: column, array and row decoder (typed out by tcl/netlists.tcl), sense slice and macro top (hand-written) |
| layout/ | the Magic script that draws the sense slice, and its plot script |
| model/ | the real-number SystemVerilog model of the macro and its access testbench |
| rtl/ | the power-on self-test |
| flow/ | the self-test's OpenROAD configuration, constraints and flow script |
| benches/ | plain ngspice decks, their sequences (.seq), the macro, column and timing fixtures, the model's block decks, the self-test's testbenches, and the configurations of the targets outside CI |
| tcl/ | measurement helpers (wave, sequence, readcheck, columncheck, reference), stimulus and pattern generators, the setup-hold search, the model and self-test benches |
| tests/ | tclsh tests of the helpers, their cases, and the planted faults |
| signoff/ | the macro's configuration, the locked limits copied from the lock, and the pending list |
| doc/ | datasheet, design review, design notes, plots and their scripts |

## Simulation time

The run above took 508.6 CPU-minutes in all, 449.0 of them in ngspice's own analysis counts, and 89.8 minutes of wall time on eight cores with six sign-off runs at once, as .ci/run printed them. The budget of 180 CPU-minutes is measured by `make test JOBS=2` on an otherwise idle machine, which has not run on this circuit. This machine takes about 15 ms of CPU a Newton iteration of a readwrite run, against 6.3 ms on the machine that measured 182.2 CPU-minutes for 48d140a (design notes, CPU of the sign-off run on this machine), and six runs at once add 0 to 30% to that, so the two-at-once figure here would be well over the budget. The overrun stands on signoff/pending.

Counts are ngspice's own (rusage), one thread a run, in the CI run above with six runs at once.

| bench | analysis time a run (s) | runs in CI | CPU-minutes |
|---|---|---|---|
| readwrite | 374 to 510 | 21 | 151.1 |
| checkerboard | 1485 to 1562 | 5 | 126.4 |
| column, with the held-off reads | 52 to 96 | 103 | 124.3 |
| hold | 130 to 145 | 5 | 11.3 |
| startup | 112 to 121 | 5 | 9.7 |
| energy (both vhl_sel values) | 322 | 1 | 5.4 |
| sense (both vhl_sel values) | 189 | 1 | 3.1 |
| slice | 14 to 20 | 6 | 1.8 |
| offset | an operating point, DC and a 200 ns ramp | 256 | the deck prints no count |

The model bench's block runs and the planted faults' runs are counted in the total only. The zerosplit bench's reads now run inside the column runs, which took 124.3 CPU-minutes against 181.0 for the two benches apart in the CI run of f8d0310, although the column fixture now carries the extracted slice; its deselected wordline drivers are drawn as their gate load (design notes). The extracted slice adds to every run against the schematic slice: readwrite took 151.1 CPU-minutes against 146.0 and the checkerboard 126.4 against 111.5.
