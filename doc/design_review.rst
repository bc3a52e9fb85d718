Design review findings
======================

gm_cell is gm_core, a fully differential SKY130 transconductor, with a 1.2 pF
MIM load on each output. The table below takes every failing case found in
the plan to its fix and to the test or run that covers it, as the project
stands after its second hand-set cell. Rows R1 to R12 are the findings of the
design review of the LAURA plan, and rows C1 to C3 come from a second reading
of the plan in which nothing was simulated. Rows R13 to R17 and R20 are
findings of the reviews of the revised plan that the second cell's bias
circuit answers (R18 and R19 belong to the sizer).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 29 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - At ss_cold with W/L 10/1 inputs the low-side source drops to 0.07 V at
       Vid = +-0.25 V, the tail leaves saturation and Gm rises 17 to 23 % at
       the edge.
     - high
     - Sources are raised, and every tail is judged by its simulated current
       change over +-0.4 V at every corner and at codes 0, 8 and 15. The
       first cell has W = 40 um input devices (four units of 10/1), PW_REF at
       the replica source voltage (zero body bias at the centre) and PW_SHIFT
       about 0.12 V above it.
     - Covered now. The dc bench prints tail_dI_pct, the largest change of
       any of the six tail currents over Vid = +-0.4 V, measured on copies of
       the tails driven at the cell's source and VBN voltages. It runs at all
       five corners in sign-off. The tails of the first cell move by 2.0 to 4.5 %,
       which does not meet the sizer's 0.5 % rule (the LAURA architecture,
       Operating point budget). That rule belongs to use case 1 and is
       pending as laura:miss:tail_current_swing.
   * - R2
     - A model that drops the factor 2 under the square root still lands
       inside the 20 % band on cell Gm, and a K fitted through the same
       formula cancels the error.
     - high
     - K is fitted from drain current and never from gm. The prediction test
       compares the gm of each input device as well as the cell Gm, within
       20 % at tt, ss and ff, and the patch must fail on device gm, which it
       moves by 29 %.
     - Covered now. K, Vth0, gamma and phiF are fitted from drain current
       (laura/extract.tcl), and tests/prediction.test holds sqrt(2 I K) of
       each input device and the model's Gm(0) within 20 % of ngspice at all
       five corners and codes 0, 8 and 15 (1.0 to 4.6 % and 0.5 to 2.9 % in
       the run quoted in the design note). The fault entry
       factor_two_dropped plants the patch, which moves every device gm by
       26.7 to 29.0 % and fails the test. The cell's Gm(0) does not move at all,
       because the large-signal solve uses the current law only.
   * - R3
     - With the well held at a fixed voltage, gmb adds to the degeneration
       and gm/(1 + gm R/2) reads 18 % high (28.5 against 24.1 uA/V).
     - high
     - The model uses n gm in the degeneration term and takes the threshold
       of each device at its own instantaneous VSB.
     - Covered now. tests/model.test compares the model with ngspice for
       one degenerated pair with its body at VSS and 0.16 V forward-biased, at
       tt, ss_cold and ff_hot: the model reads 0.3 to 2.9 % high, within the
       5 % required.
   * - R4
     - With gm R/2 near 5 each pair is already flat to about +-0.5 V, so
       tying the PW_SHIFT body to the source of M2A hardly moves the range
       and the planted fault goes unseen.
     - high
     - Degeneration depth, shift, centre ratio and inversion level are chosen
       together by a study, with forward bias limited by its simulated
       junction current (1 % of the branch current at ff_hot). The design is
       not weakened to catch the fault. If the fault is not caught, it stays
       a listed miss with the range given with and without the shift.
     - Partly covered. ``laura report`` gives the range with and without the
       shift from the model and from the schematic at every corner and at
       codes 0, 8 and 15. Without the shift the schematic's range moves by at
       most 0.035 Vpp, so the finding holds for the first cell. The shift
       study and the body_tied_to_source fault come with the sizer and are
       pending as laura:fault:body_tied_to_source.
   * - R5
     - With VC fixed and heavy degeneration the code moves Gm by only -8.5 %
       to +3.3 %, too little to trim the 12 % MIM spread.
     - high
     - VC comes from a replica diode (MVC) fed from the DAC, so R follows the
       code. The first cell uses a low-threshold VC diode, which keeps the
       degeneration devices near their temperature-independent triode bias
       and holds gm_center inside 60 to 90 uA/V over the five corners at
       CODE 8. The price is that gm R is not constant over the codes.
     - Partly covered. At tt, Gm goes from about 0.57 of its CODE 8 value at
       CODE 0 to 1.29 at CODE 15. The +-15 % span test over the codes is not
       written yet and comes with the monotonic Gm-against-code test
       (step 5).
   * - R6
     - A biquad of five gm_cells puts two or three 1.2 pF loads on a node,
       which caps f0 near 4 MHz, and 1 um PMOS loads cost 7 to 21 % of Q.
     - high
     - The transconductor alone is gm_core, used by filters, and gm_cell adds
       the MIM loads for the specification table. The PMOS loads are 2 um
       long.
     - Covered now. The dc bench prints rout_kohm, 1.09 MOhm per side at tt
       on the extracted cell (``signoff run signoff/gm_cell.toml``).
   * - R7
     - HD3 read on the integrating capacitor is a third of the current HD3,
       so a cell at -47.6 dB passes as -57.1 dB.
     - medium
     - The thd bench prints current-referred figures, with harmonic k
       weighted by k, and the rows hold those. Voltage figures are printed
       as information.
     - Covered now. The thd bench prints thd_0p5_db and hd3_0p5_db on the
       output current beside the voltage figures. At tt and CODE 8 the
       extracted cell gives -47.3 dB of current THD and -56.7 dB
       of voltage THD (CI run of 7e52d1f). A cubic stand-in's voltage
       HD3 is 9.54 dB below its current HD3 (tests/thdbench.test). The cell
       misses the row, pending as gm_cell:spec:thd_0p5.
   * - R8
     - The 200 kOhm bench resistor on 1.2 pF adds a 100 ns time constant and
       the 50 mV input overdrives the CMFB, so a cell settling at 1.7 us
       reads about 2.1 us.
     - medium
     - The wake bench uses 10 kOhm across the outputs and Vid = 10 mV. It
       requires the output common mode within 0.9 V +- 50 mV at the reported
       time and the final reading within 2 % of the dc bench Gm.
     - Covered now. The wake bench has both and times all 16 codes from
       sleep. Its deck tolerances (RELTOL 1e-4, 20 ns step, Gear) were
       halved once at ss_cold and moved the worst t_wake by 9 ns. The worst
       is 0.609 us at ss_cold and CODE 0 on the extracted cell (runs quoted
       in the design note on gm_cell). The final Gm matches the dc bench's
       within 0.02 % at tt and CODE 8 once rout is accounted for.
   * - R9
     - At ss_cold and CODE 0 the DAC's 2.5 uA must charge about 4 pC on VBN,
       and wake-up takes 2.2 to 2.4 us.
     - medium
     - The sizer keeps a wake budget, and VBN gets a start-up boost for a
       fixed time after EN rises.
     - Covered for the boost. The cell has the boost, a PMOS pair fed for a
       time set by a MOS capacitor after EN rises, and the extracted cell
       wakes at CODE 0 in 0.609 us at ss_cold, its worst case. The sizer's
       wake budget is not built yet.
   * - R10
     - With EN low and the IREF source on, the opened diode leaves an ideal
       5 uA source with no path and the pin sits at 108 V.
     - medium
     - With EN low, IREF flows through a steering switch into a
       diode-connected dummy to VSS, and the gate of the DAC diode is pulled
       to VSS.
     - Covered now. The dc bench prints viref_pd_V with EN low and the bench
       mirror still on. The sign-off row iref_path_pd holds it between 0 V
       and 1.62 V at every corner, and a unit test holds it between 0 V and
       VDD. It reads 0.67 V at tt and 1.48 V at ss_cold on the extracted cell.
   * - R11
     - At ss_cold a switch passing 0.9 V is in the gigaohm range, so a
       precharge leaves the loads at their last signal after a short sleep.
     - low
     - No precharge is used. The CMFB restores the common mode after EN
       rises.
     - Covered now. The rewake bench enters power-down at a peak of a
       0.8 Vpp sine, opens the load for 20 us of sleep and wakes at CODE 0.
       At ss_cold the output common mode has fallen to 0.763 V when EN rises
       and t_wake is 0.542 us. The project row wake_after_sine holds it to
       2 us at ss_cold.
   * - R12
     - CI with five corners, a 16-code wake bench, 40 Monte Carlo samples
       and the layout faults may not end within 60 minutes on 2 cores.
     - risk
     - Each bench is timed when it is added.
     - The CI time is quoted in every closing note. With the thd bench at
       five corners and three codes and the im3 bench at tt, ``.ci/run``
       took 3485 s on two cores with nothing else running (clean clone of
       8a1b644), and 4033 s, over the 60-minute budget, for bb6f8c9, which
       changes only documents; the project's CI run of d728d4c took
       2155 s, 36 minutes. Each sine run took 226 to 246 s at CODE 8,
       where it runs 0.5 and 0.8 Vpp, and 138 to 161 s at CODE 0 and 15,
       and the two-tone run 572 s. The im3 bench beyond tt and the THD
       Monte Carlo run from ``make characterise`` instead. With the pd,
       wake and rewake benches and the 40 mismatch samples now read for
       four rows, ``.ci/run`` took 3480 s on two cores (clean clone of
       b5be4e1, other runs on the remaining cores), of which the wake
       bench's 80 transients took 1240 s of simulation time in five decks
       and the rewake run 62 s. The model's tests and the fault entry
       added about 3 minutes, and the dc bench's ramp was cut to +-0.8 V,
       which saved about 12 s a dc run and left every figure the same. Then
       ``.ci/run`` took 3397 s on two cores with nothing else running (clean
       clone of abcccf8) and 3520 s for 2abce50, 1 to 3 minutes under the
       budget. For 10166eb it took 3469 s, of which the sign-off's
       simulations took 3168 s and the two-tone run 418 s alone at the end.
       The benches were then cut down, each change checked on the extracted
       netlists of that build: 4 mV points and a +-0.6 V sweep for the
       mismatch samples, 4 mV at CODE 8 and 15 (CODE 0 keeps 2 mV), a 40 us
       release of the outputs, five periods at 1.25 ns in the thd bench,
       1.25 ns steps in the im3 bench and a 0.5 us settled window in the
       wake benches, with the im3 row listed first and the test files run
       side by side. ``.ci/run`` then took 2151 s on two cores with nothing
       else running (clean clone of 9335e64), 21 minutes under the budget.
       The second cell's bias circuit made every simulation of the extracted
       cell about 3.5 times as slow at first, because its new nets crossed
       the whole trunk bundle and the coupling capacitors filled the matrix
       (2648 equations, 51.7k fill-ins against 29.8k). Regions of their own
       for the loop, the buffer and the DAC brought a sine run at ss_cold
       CODE 0 from 240 s to 109 s, the two-tone run moved to make
       characterise, the tune deck went to 40 points a decade and the
       mismatch samples dropped their rout and power-down points. Even so,
       ``.ci/run`` of c48702f pinned to two cores of this workstation was
       still running after 61 minutes, but the project's CI run of d035a56,
       the same cell, took 1787 s, 30 minutes, of which the sign-off's
       simulations took 1144 s, so the budget holds on the project's CI
       machine with half of it to spare. Pinned runs on this workstation have
       been slower than the project's CI before (2151 s for 9335e64 here,
       1397 s for 9e5c74e there).
   * - C1
     - At CODE 0 the range falls to about 0.71 of its CODE 8 value and HD3
       at 0.5 Vpp rises by about 6 dB, yet only wake-up is run over the
       codes.
     - high
     - Range and THD are run at codes 0, 8 and 15 and the worst is reported.
       The cell is sized for CODE 0, because low codes are normal use (a MIM
       12 % low needs about CODE 4), and gm_center stays at CODE 8.
     - The case holds for the plan and for the first cell, whose range at
       CODE 0 is 0.22 Vpp at tt and 0.15 Vpp at ff_cold on the extracted
       cell. The project's sign-off row linear_range_codes (range_vpp of at
       least 0.5 Vpp at CODE 0 and CODE 15) runs at every corner and is
       binding. Its miss is listed as gm_cell:spec:linear_range_codes with
       the figure, so the row fails CI once it has been met and is missed
       again. Sizing for CODE 0 is the job of use case 1. The project row
       thd_0p5_codes runs the thd bench at CODE 0 and CODE 15 at every
       corner beside the locked row at CODE 8. At tt the extracted cell
       gives -42.4 dB at CODE 0, -47.3 dB at CODE 8 and -50.3 dB at CODE 15,
       and the worst is -36.8 dB at ff_cold and CODE 0 (CI run of 7e52d1f).
       The miss is pending as gm_cell:spec:thd_0p5_codes.
   * - C2
     - The power-down bench disables the IREF mirror of the bias block while
       the wake bench does not say when it turns on, so the two benches can
       pass with the reference current in opposite states.
     - high
     - The wake bench starts in the power-down state with the mirror
       disabled, and the mirror is enabled on the same edge as EN. The port
       table and the sequencer must give the same order.
     - Covered now. The pd and wake benches both start from the sleep
       state with the reference source off, and the wake bench raises it on
       the same edge as EN. The README states the rule beside the port table
       for the enable sequencer, which is not built yet.
   * - C3
     - Every gm_core has its own CMFB and several outputs share a filter node
       (at 8 MHz and Q 1.5, C1 = 0.98 pF is driven by gm1 and gm5), so the
       biquad can oscillate in common mode while .ac f0 and Q still pass.
     - medium
     - The CMFB is compensated for shared nodes, and the extracted biquad
       gets a transient test with a common-mode step.
     - The biquad is not built yet. The rule is recorded: a transient test
       of the extracted biquad at the three requested points, with a
       common-mode step after enable, in which every node settles within
       0.9 V +- 50 mV. It stands in the reasons of the pending biquad rows
       (gm_cell:spec:biquad_f0_p1 and the five after it).
   * - R13
     - The MIM corners and the untrimmed Gm spread need the code to reach
       +27 % and -19 %, which a square-root law with a linear 4-bit DAC
       cannot do in steps of 4 % or less.
     - high
     - The degeneration follows the tail current (R as 1/I from a replica
       loop), and the DAC is 24 fixed units plus the code, so the code spans
       0.75 to 1.22 of the reset current.
     - The tune bench runs the 16 codes at every corner on the extracted
       gm_cell, with the rows fu_reach_pct, fu_step_pct and fu_monotonic.
       On the extracted cell (CI run of d035a56) fu rises at every step at
       every corner, and the largest step is 3.48 to 3.96 %, so fu_step_pct
       is met. Some code lies within 2 % of 9.81 MHz at tt, ff_cold and
       ff_hot, but CODE 15 is 4.43 % short at ss_cold and 15.5 % short at
       ss_hot, which stays pending with its figures (doc/gm_cell.rst,
       tuning). Scratch runs of the tune deck on c48702f had read 4.006 % at
       ss_hot, but they left out the corner's supply line and ran every
       corner but tt at 1.8 V.
   * - R14
     - A code that moves only VC cannot span the trim without dropping the
       triode below 0.2 V of overdrive at ss_cold.
     - high
     - Rejected. The code stays a tail-current code, and the range and THD
       rows run at the lowest, reset and highest codes.
     - The rows linear_range_codes and thd_0p5_codes run at CODE 0 and 15
       beside the locked rows at the reset code, at every corner.
       On the extracted cell (CI run of d035a56) the range is 0.627 to
       0.825 Vpp over the corners and the three codes, so
       linear_range_codes is met. THD at 0.5 Vpp still misses -50 dB at the
       cold corners and at CODE 0, worst at ff_cold CODE 0 (-45.5 dB), and
       stays pending as gm_cell:spec:thd_0p5 and thd_0p5_codes.
   * - R15
     - An NMOS buffer on VC has no room under a 1.62 V supply, and the
       ripple budget needs 6 to 10 uA, not a few.
     - medium
     - VC is driven by a PMOS-input flipped voltage follower in its own
       n-well (4.7 uA), with its input device low-threshold for gate room
       at ss_cold and its pull-up a PMOS shunt for room at ss_hot.
     - The dc bench prints the buffer's gate voltage, its drain room, VC and
       the loop's error at every corner and code, and the thd bench prints
       the ripple on VC at 2f with the HD3 it predicts.
       On the extracted cell (CI run of d035a56) BUF_IN sits at 0.246 V at
       ss_cold CODE 0, its lowest, and at 0.903 V at ss_hot CODE 15, where VC
       is 1.561 V on the 1.62 V supply and the loop's error rises to 5.8 mV
       of its 172 mV reference (5.6 mV at ff_hot CODE 15). The input device
       keeps 0.38 to 1.34 V between VC and BUF_FB. The ripple on VC at 2f is
       0.008 to 0.098 mV over the corners and codes (2 to 6 mV on the first
       cell), and the HD3 it predicts is -77.7 dB or lower, highest at
       ff_cold CODE 0.
   * - R16
     - The wake band of 2 % is 50 to 75 uV of output, below what the default
       RELTOL resolves on a 0.9 V node.
     - low
     - The wake deck runs at RELTOL 1e-4 with Gear integration.
     - The tolerance check was run on the first cell (design note on
       gm_cell, wake-up) and again on the second: on the extracted cell of
       059da1d at ss_cold, RELTOL 5e-5 with a 10 ns step gave a worst t_wake
       of 0.7252 us against 0.7255 us at the bench's settings, 0.3 ns apart
       (scratch runs of the sign-off deck).
   * - R17
     - Larger tails for the offset multiply the gate charge on VBN, and a
       fixed-time boost cannot land on every code's VBN.
     - high
     - The boost is a switched copy of the DAC diode path: four copies of
       the PMOS mirror into VBN and four copies of the VBN diode on it,
       while DLY is low.
     - The wake bench on the schematic, worst over the 16 codes, gives 0.54
       to 0.90 us with the tails as drawn, 0.69 to 0.94 us at twice their
       gate area and 0.84 to 1.18 us at four times (scratch runs of the sizes
       of 059da1d, table in doc/gm_cell.rst). At four times the area the
       cell wakes as fast with the boost devices taken out (0.92 to 1.10 us
       at tt, ss_cold and ff_cold), so VBN's charge does not set the wake at
       these sizes yet.
   * - R20
     - Budgets of -60 dB for the VC and VBN parts of HD3, with the other
       dynamic part near -57 dB at the lowest code, sum in phase to about
       -49 dB, and larger tails add source-node capacitance.
     - medium
     - VC and VBN parts at or below -66 dB each, the other dynamic part at
       or below -57 dB, measured again once the tail area is chosen.
     - ``tclsh study/linearity.tcl --split`` splits HD3 at 0.5 Vpp on the
       schematic (report in build/study/split/report.txt, work tree of
       f564b9b). The VC ripple part is -74 dB or lower at every point
       (-97.8 dB at ss_cold CODE 0), inside its budget. The VBN part is
       -62.3, -60.8 and -60.2 dB at ss_cold CODE 0, 8 and 15, -68.2 dB at tt
       CODE 8 and -65.6 dB at ff_cold CODE 0, so it misses -66 dB at
       ss_cold. The other dynamic part is -61.6 dB at ss_cold CODE 0 and
       -54.3 dB there with the tails at four times their area, where the
       static part also moves (-79.0 to -68.3 dB). The parts do not add in
       phase: at ss_cold CODE 0 the in-phase sum is -55.3 dB against -58.2
       dB as is, and the worst point is ff_cold CODE 0 (-52.2 dB), where
       the static part (-51.4 dB) dominates. The VBN budget is open for the
       sizer.

Not in the table
----------------

The design review of the LAURA plan left a few questions open, and they have
no row above: the stability and start-up of the CMFB loop, the output common
mode under mismatch beyond the 40-sample row, the VC generator over the codes,
and layout effects. They are covered by the sign-off rows and, later, by the
crossings run outside CI.
