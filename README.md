# LAURA

LAURA (Linear-range Automated sizer for Unit tRAnsconductors) turns a transconductor specification into a sized, laid-out and signed-off SKY130 cell. Its first cells are `gm_core`, a fully differential Gm cell of three shifted, source-degenerated nfet_01v8 pairs whose input devices sit in two isolated p-wells, and `gm_cell`, which is gm_core with a 1.2 pF MIM integrating load on each output. The cells are meant for the channel filter of a duty-cycled receiver.

LAURA is a Tcl 8.6 package (laura/) with a command-line front end (bin/laura). From one size dict, designs/gm_cell.sizes, it writes the SPICE netlists of both cells (cells/), the testbenches (benches/) and a Magic script per cell that draws its layout (build/layout/). Magic turns those scripts into GDS in build/gds/, which is never committed.

## Quick start

On a fresh machine with the tools listed below and PDK_ROOT pointing at the folder that holds sky130A:

    make          # netlists, benches and layouts from designs/gm_cell.sizes, then sign-off
    make test     # the unit tests; the last line reads "N passed, N failed"

A failing test that is listed as laura:miss:NAME in signoff/pending is a known miss. It is counted and printed but does not fail `make test`, and once it passes the run fails until its row is removed.

`make` stops at once, naming PDK_ROOT, when that variable is unset. The sign-off runs JOBS simulations at a time, every core by default (`make JOBS=2`), and `make test` runs that many test files side by side, each in its own folder under build/tests. The whole of `.ci/run` took 2151 s (36 minutes) pinned to two cores of this workstation with nothing else running, in a clean-clone run of 9335e64, against 3469 s for 10166eb before the benches were cut down for CI time, and 642 s on all eight cores in a clean-clone run of f15b58a. Of the 2151 s, `make test` took about 200 s, the sign-off's simulations 1898 s and the fault entry 36 s. The dc, thd, wake and rewake benches now take shorter sweeps, windows and runs, each checked on the extracted netlists of the CI build of 10166eb (doc/gm_cell.rst gives the moves of every figure), and the two-tone run starts first so that it no longer runs alone at the end. The project's CI run of 9e5c74e took 1397 s. The second cell's extracted netlist is larger and simulates more slowly, and `.ci/run` of c48702f pinned to two cores here was still running after 61 minutes, while the project's CI run of d035a56, the same cell, took 1787 s (see the design review, R12). `make build` stops after the layouts, and `make lock` copies the locked limits of the specification into signoff/ when they change. The tests need ngspice and PDK_ROOT too, because some of them simulate the schematic and run Magic.

The cell is changed by editing designs/gm_cell.sizes, a dict of device groups (w of one finger in um, l, nf, and whole numbers of units or series devices). The reader refuses a key or field given twice, a number that is not plain decimal (010, 0x5) and an unknown name, each with its line. Then `make views` writes the netlists in cells/ and the benches in benches/ again, and they are committed together with the sizes.

`make` itself never touches those committed copies. It writes its own netlists and benches into build/cells and build/benches, and the sign-off's rebuilt check fails when a committed file differs from the one just built. A commit that changed the sizes or a generator without `make views` is therefore caught by CI instead of being repaired there. The sign-off, the unit tests, `laura report` and the linearity study read the committed copies.

## Sign-off

The project needs the machine's `signoff` command, which judges DRC, LVS, RC extraction and every row of the specification on the extracted cells. `make` runs `signoff run signoff/gm_cell.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, with the measured figure in the reason, and the cell is not yet released. Such a run exits 0, so read the last line, not the exit status.

signoff/gm_cell.toml includes signoff/gm_cell.limits.toml, an exact copy of the locked limits, and adds the two cells, the benches and the project's own rows. The dc bench measures Gm, the range, the supply current and the output common mode. The thd bench drives a 10 MHz sine into the cell's own MIM loads and gives THD and HD3 of the output current at 0.5 and 0.8 Vpp, and the im3 bench, which `make characterise` runs, gives the third-order products of two tones at 10 and 10.1 MHz. The pd bench measures the sleep current, the wake bench times the wake-up from sleep at all 16 codes, the rewake bench wakes the cell after a sleep entered during a 0.8 Vpp sine, and the tune bench reads the integrator's unity-gain frequency at all 16 codes. The dc bench also runs 40 fixed-seed mismatch samples at tt for Gm, the range, the offset and the output common mode. The benches are described in doc/gm_cell.rst. The lock check compares that copy with ../shared/lock, so it needs the shared folder beside the clone. Without it the check is N/A.

Every figure of a run lands in build/signoff/gm_cell/spec/values.csv, and the table of rows against limits in build/signoff/gm_cell/spec/table.md. One bench can be rerun on its own, for example at one corner and two codes:

    signoff sim signoff/gm_cell.toml dc --corner ss_cold --samples 0 --at code=0,15

`make characterise` runs what CI leaves out: the im3 bench at all five corners (build/characterise/im3), the thd bench over 40 fixed-seed mismatch samples at tt (signoff/characterise.toml, build/characterise/thd_mismatch) and the linearity study (study/linearity.tcl, report in build/study/linearity/report.txt), whose findings are in doc/linearity.rst. It takes about an hour with six jobs at a time (`make characterise JOBS=6`): 12 minutes for the two-tone runs, 21 for the 43 sine runs at tt and about 20 for the study. Every step runs, and the target exits nonzero when a step failed or missed a row, as the THD rows do now.

## Cell

| pin | direction | function |
|---|---|---|
| INP, INN | in | differential input, 0.9 V common mode |
| OUTP, OUTN | out | differential output current, 0.9 V common mode |
| VCM | in | common-mode reference, 0.9 V |
| IREF | in | 5 uA reference current sunk by the cell |
| EN | in | high = on, low = power-down |
| CODE[3:0] | in | tail-current code, tail current as 24 + CODE units; the Gm centre is specified at the reset code, 8 |
| VDD, VSS | supply | 1.8 V, 0 V |

CODE is a plain input. No register holds it yet, so the user drives it, and every bench runs at the reset code (reset_code in designs/gm_cell.sizes, 8) unless a row asks for another code. The code spans 0.75 to 1.22 of the reset current.

IREF must always have a DC path: with EN low the cell steers it into a dummy diode. The sleep state we design for also turns off the bias block's IREF mirror, which is enabled on the same edge as EN. The pd and wake benches keep that order, so that one sleep state meets both the power-down and the wake-up rows, and the enable sequencer, which is not written yet, must keep it too. VCM stays at 0.9 V while the cell sleeps.

The design, its operating point and the figures of the first cell are in doc/.

## Gm model

spec/gm_cell.spec holds the specification that LAURA sizes for: the rows of the locked limits and the conditions (VDD, common modes, C_L, IREF and the signal frequency). `bin/laura check spec/gm_cell.spec` reads it and prints it back, and stops with the key's name on a missing key, a garbled number or a wrong unit.

`bin/laura report -j 2` fits K, Vth0, gamma and phiF of the input and degeneration devices at every corner (one ngspice run each), runs the dc bench's operating point and Gm sweep on the schematic at every corner and at codes 0, 8 and 15, with and without the shift, and an .ac run at tt, and compares the model (laura/model.tcl) with them. It prints the table and writes doc/prediction.rst. The 36 runs take about 4 minutes of simulation and are kept in build/prediction, where a run whose deck is unchanged is not repeated. tests/prediction.test holds the predicted gm of every input device and the cell's Gm(0) within 20 % of ngspice, and the fault entry factor_two_dropped in signoff/gm_cell.toml plants a patch that must make it fail. The review findings and how each one is covered are in doc/design_review.rst.

## Layout of the repository

| path | contents |
|---|---|
| laura/ | the Tcl package: sizes, spec (the specification reader), circuit, netlist, bench, layout, measure (dc figures), spectrum (THD and IM3), wake (wake-up time), tune (unity-gain frequency against the code), power (the sleep current's shunt floor), extract (device fits), model (the Gm model), report (predicted against simulated Gm), ngspice |
| bin/laura | `laura netlist`, `laura benches`, `laura layout`, each with an optional sizes file (netlist and benches write to cells/ and benches/ unless `-o DIR` names another folder), `laura gds`, which runs the layout scripts through Magic, `laura check SPEC`, which reads a specification and prints it back, and `laura report`, which compares the Gm model with the schematic |
| spec/ | the specification of gm_cell as a Tcl dict (gm_cell.spec) |
| designs/ | size dicts; gm_cell.sizes is the one that is built |
| cells/ | generated SPICE netlists of gm_core and gm_cell, rewritten by `make views` |
| benches/ | generated ngspice testbenches, rewritten by `make views` |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tcltest files and their inputs in tests/cases |
| study/ | the linearity study, run by `make characterise` |
| doc/ | design notes, the design review table and the model's report (prediction.rst, written by `laura report`) |

## Tools

ngspice 45, Magic 8.3 with the sky130A PDK ($PDK_ROOT), netgen and KLayout (used by `signoff`), tclsh 8.6 with tcllib, and `signoff`.
