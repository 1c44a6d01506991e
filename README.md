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

The amplifier has two halves in opposite sense, each an nfet_01v8 pair over a pfet_01v8_lvt mirror with its own tail gated by se and pd. Every threshold after it, the two data gates of the dout latch and the four Schmitt buffers of the detector, is a replica of the pair device: an nfet_01v8 whose source is the output it watches, whose gate is the opposite output, and whose drain is loaded by a copy of its own half's mirror current. Its trip therefore follows the amplifier's zero-split floor at every corner, and its size sets how far below that floor it trips. vhl_sel selects the upper Schmitt pair (earlier pd, less energy) or the lower one (later pd, more margin). doc/datasheet.rst gives the ports and timing, doc/design_review.rst the review table, and doc/design_notes.rst every design failure met so far.

## Results

The figures below come from the CI run of the first circuit: `.ci/run` on a clean clone of commit 737a47b on 2026-12-25, which ended in SIGNOFF OPEN after 57 minutes. A second run, on a clean clone of bb03af9 (comments and the Makefile's job count only), gave the same figures and verdict. Every figure is simulated on transistors from the schematic netlists, with junction areas and estimated wire loads; no block is drawn or extracted yet. The worst corner is the one the row's limit bears hardest on, over every corner and vhl_sel value that the row names.

| row | tt | worst | where | limit | status |
|---|---|---|---|---|---|
| access time, clk to dout (ns) | 1.94 | 3.19 | ss_cold at 105 C | at most 5.0 | met |
| access time at typical, stretch (ns) | 1.94 | | tt | at most 3.5, extracted | met on the schematic |
| bits read wrong, readwrite | 0 | 0 | every corner, both vhl_sel | 0 | met |
| bits read wrong, checkerboard and inverse on row 15 | 0 | 0 | every corner | 0 | met |
| pd after dout valid (ps) | 772 | 759 | ff_hot, vhl_sel 1 | at least 200 | met |
| pd after dout valid, 30 seeds (ps) | | 756 | ss_cold, vhl_sel 1, seed 16 | at least 200 | met |
| bits read wrong, 30 seeds | | 0 | ss_cold | 0 | met |
| pd falls other than once a read | 0 | 0 | every corner | 0 | met |
| sense supply 3 ns after pd (uA) | 0.36 | 0.81 | ff_hot | at most 0.5 | missed, listed |
| offset sigma, 50 seeds (mV) | 8.48 | 10.60 | ss_cold | at most 12 | met |
| read energy at 50 MHz (pJ) | 4.60 | | tt | at most 3.0 | missed, listed |
| sense energy against the held-on baseline, stretch (%) | 71.1 | | tt | at most 40 | missed |
| errors after the supply ramp | 0 | 0 | every corner | 0 | met |
| pd falls and dout changes with no wordline | 0 | 0 | every corner, and 30 seeds at ss_cold | 0 | met (own row) |
| pd after dout at ff, 1.98 V, -40 C (ps) | | 463 | vhl_sel 1 | at least 200 | met (own row) |
| latches open after the far wordline is off (ps) | 249 | 183 | ff_hot | at least 0 | met (own row) |
| pd's highest level while latched low (V) | -0.008 | 0.008 | ff_hot | at most 0.18 | met (own row) |

The read energy splits into 0.61 pJ for the array, 1.31 pJ for the control, decoders and latches, and 2.68 pJ for the four slices with their write drivers and dout latches. The lowest amplifier output in reads with the wordline held off, the zero-split floor as simulated, is 0.62 V at tt and 0.46 V at ss_cold (0.456 V over the 30 seeds). The planted fault, data gates wired to the swapped amplifier outputs, fails pd_after_data and is caught. The real-number model, the self-test logic and its flow, and the drawn slice are not built yet, and their rows stand in signoff/pending as not built.

## Sign-off

rutsa needs `signoff`, the sign-off command installed on this kind of machine (`signoff help`). It judges every row of the specification from the project's benches, at the locked corners and with mismatch where the rows ask for it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints, and no release is cut while a row of the specification stands there.

## Set-up and tests

    bash .ci/run      # installs what is missing (make, tcl8.6, rsync), then runs make test
    make test         # tclsh tests, signoff run on every configuration in signoff/, the pending list

`make` builds the netlists and stimuli and runs the readwrite bench at tt, printing the access time and the error count. `make schematics` and `make regular` retype the leaf schematics from xschem/devices/ and the regular hierarchy netlists; both outputs are committed.

## Tree

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, typed out by tcl/schematic.tcl from the device tables in xschem/devices/, which carry the reason for each size |
| spice/ | the levels above: column, array and row decoder (typed out by tcl/netlists.tcl), sense slice and macro top (hand-written) |
| benches/ | plain ngspice decks, their sequences (.seq) and the macro and column fixtures |
| tcl/ | measurement helpers (wave, sequence, readcheck, columncheck), stimulus and pattern generators |
| tests/ | tclsh tests of the helpers, their cases, and the planted faults |
| signoff/ | the configuration, the locked limits copied from the lock, and the pending list |
| doc/ | datasheet, design review, design notes and the plot script |

## Simulation time

Counts are ngspice's own (rusage) from the CI run above, on one thread a run. The whole macro takes 13.5 s of CPU a cycle at tt in readwrite (250 s for 18.5 cycles, 264 timepoints a cycle at 3.9 iterations each) and 14.2 s a cycle in the checkerboard (1946 s for 137.5 cycles, 35727 timepoints). That is over the 12 s a cycle budgeted from a comparable 64 x 4 SKY130 macro. Reading the kit's models for the whole macro takes another one to three minutes a run, which the counts leave out, and each whole-macro run holds about 2.9 GB, so `make test` lets signoff run only as many at once as free memory allows (six on this machine).

| bench | analysis time a run (s) | runs in CI |
|---|---|---|
| readwrite | 250 (tt) to 310 (ff_hot, -40 C) | 21 |
| checkerboard | 1857 (fs_cold) to 1946 (tt) | 5 |
| column | 25 (tt) to 29 (ff_hot) | 73 |
| zerosplit | 17 (ss_cold) to 20 (tt) | 70 |
| startup | 180 (sf_hot) to 197 (ff_hot) | 5 |
| energy | 130 (tt) | 1 |
| sense | 19 (tt) | 1 |
| offset | DC only, no count printed | 250 |

CI took 57 minutes of wall time (338 minutes of CPU) for 737a47b and 71 minutes (419 minutes of CPU) for bb03af9, both on eight cores with six runs at once. The second is over the 60 minutes budgeted, and both are over the 30 that CI aims at.
