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

RESULTS_TABLE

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

SIMULATION_TIME
