gm_core and gm_cell
===================

gm_core sums three source-degenerated differential pairs of nfet_01v8. Pairs A
and B carry 11.3 uA per input device at the reset code (CODE 8), and the centre
pair C carries 5.6 uA. Every input device is four units of 10/1 um (5/1 um for
pair C) in a common-centroid quad with dummies at the row ends. M2A and M1B sit
in the isolated p-well PW_SHIFT, and M1A, M2B, M1C and M2C in PW_REF, each well
in its own deep n-well. gm_cell is gm_core with a 1.2 pF cap_mim_m3_1 load on
each output.

The sizes are set by hand in designs/gm_cell.sizes. The sizer of use case 1
will replace them. This page describes the second cell, whose bias circuit
replaced the first cell's after the review simulations of the first one (see
the design review).

Bias
----

IREF (5 uA) feeds 17 diode units. The DAC mirrors them with a fixed bank of
24 units and bits of 1, 2, 4 and 8 units into a PMOS diode (PBIAS), so the DAC
current is IREF (24 + CODE) / 17. That is 9.4 uA at the reset code, 0.75 of it
at CODE 0 and 1.22 of it at CODE 15. PMOS units mirror it into the VBN diode
(3/5 of it), the VC replica (1/5) and the shift generator (1/5). Every tail, the
replica sink and the CMFB tails are whole numbers of one 10/2 um unit on VBN.
Mirror ratios are always made of identical units, because the kit's
continuous model bins on the total width, and two widths of one mirror would
fall into different bins.

The code is narrow on purpose. The first cell's DAC ran from 0.5 to 1.44 of
the reset current (8 + CODE units), and at half the current its degeneration
devices ran so close to threshold that the linear range collapsed at CODE 0.
With 24 fixed units the lowest code keeps 0.75 of the reset current, and one
step of the code moves the current by 4.2 % at CODE 0 and by 2.6 % at CODE 15.

A second, fixed bias comes from IREF alone. MXF mirrors 8 IREF units into the
PMOS diode PFIX (2.35 uA), whose copies feed the V_R reference, the loop
amplifier's tail, and the pull-ups of power-down. The VC buffer's sink is a
16-unit copy of IREF (4.7 uA). These currents do not move with the code.

PW_REF is held at the source of a replica of the centre pair (MIR), so the
reference devices see no body bias at Vid = 0. PW_SHIFT sits above it by the
drop of the shift generator's current across a 0.42/4 um device with its gate
on EN. The shift this gives is small, which agrees with the plan's finding
that body bias cannot shift a degenerated pair far.

Degeneration and the VC loop
----------------------------

A triode device joins the two sources of each pair (0.55/2 um for A and B, two
of them in series for C), a quarter of the first cell's gate area. Their gates
are held at VC, and a replica loop sets VC so that their conductance follows
the DAC current. Gm of a well-degenerated pair is about 2 / (n R), so Gm goes
nearly as the tail current, and the triode overdrive moves only as much as
the current does.

The replica is two devices of the same size in series from VR_TOP to VR_BOT,
with VB_REF at their middle. MPV feeds the DAC's 1/5 share (1.9 uA at the reset
code) into VR_TOP, and MRLD, a VBN copy of the same current, takes it out of
VR_BOT. The loop holds VR_TOP - VR_BOT at a reference V_R, so the replica's
conductance is 2 I / V_R. V_R is the gate-voltage difference of a
regular-threshold diode (MRS, 2/8 um) and two low-threshold followers (MRQ,
1.7/8 um each) at the same fixed 2.35 uA, about 170 mV. The threshold
difference of the two device types moves little with temperature, so V_R is
nearly the same at every corner, and the triode conductance with it.

The middle tap matters. A single replica device with its source at VB_REF
sees its channel V_R / 2 above the degeneration devices' own, and its average
conductance then falls short of theirs by a term that follows the mobility. In
the schematic probes of the design (scratch runs, not kept), that arrangement
with a reference of two regular-threshold devices spread Gm at the reset code
from 60 uA/V at ss_hot to 81 uA/V at ss_cold. The middle tap and the
low-threshold followers bring the spread to 69 to 80 uA/V on the schematic.

The loop amplifier compares VR_TOP with VR_REF, which sits V_R above VR_BOT. Its
inputs are low-threshold PMOS (MA1, MA2, 4/4 um) on a 2.35 uA tail, because
VR_TOP and VR_REF sit only about 0.4 V above VSS. Its output BUF_IN drives the
VC buffer, and a 16/8 um MOS capacitor on BUF_IN sets the loop's dominant pole.
With 8/8 um the loop answered at the signal frequency, and on the extracted cell
HD2 at 0.5 Vpp and ff_cold came to -46.9 dB. The doubled capacitor took it to
-52.6 dB (scratch runs of the sign-off deck) and the wake at ss_hot from 0.93
to 1.53 us.
The buffer is inside the loop, so its offset and its drift over corners are
corrected along with everything else.

VC buffer
---------

VC is the output of a PMOS-input flipped voltage follower in its own n-well.
The input device MFP (pfet_01v8_lvt, 5/1 um) has its source on VC, its gate on
BUF_IN and its drain on BUF_FB, where MFS sinks 4.7 uA. BUF_FB drives MF2, a
4/1 um PMOS from VDD into VC, and a 4/4 um MOS capacitor on BUF_FB compensates
the follower's own loop. The follower's current is that of MFS alone.

The triode devices pump a current at twice the signal frequency into their
gates, and the buffer keeps VC low-impedance at that frequency, so the ripple
on VC stays near 0.1 mV (the first cell's VC rippled by 2 to 7 mV). The pull-up
is a PMOS shunt rather than a current source, because VC must reach 1.58 V at
ss_hot and CODE 15 on a 1.62 V supply, where a current source from VDD ran out
of room. The input device is low-threshold so that BUF_IN keeps room above
VSS at ss_cold and the lowest code. The room that is left is printed by the
dc bench at every corner and code (buffer_gate_V, the voltage of BUF_IN, and
buffer_drain_V, the drop from VC to BUF_FB), together with the loop's error
(replica_error_mV, VR_TOP - VR_REF) and V_R itself (vr_mV).

CMFB and power-down
-------------------

The CMFB is a differential difference pair: OUTP against VCM and OUTN against
VCM, each pair on one VBN tail unit. The VCM-side drains meet in a PMOS diode,
CMY, whose five-fold copies are the PMOS loads (2.5/2 um units, L of 2 um).
The loads and the tails both follow the DAC, so the two sides stay balanced at
every code.

With EN low, IREF is steered into a diode-connected dummy, the DAC's diode gate
is pulled to VSS and disconnected from IREF, VBN, VC and both well biases are
pulled to VSS, and PBIAS, PFIX, CMX and CMY are pulled to VDD. The replica
follower MIR has its drain on VDD through a 1/0.15 um PMOS switch (MIRS, gate on
ENB), which opens in power-down. The buffer's nodes are pulled up, not down:
BUF_FB to VDD turns MF2 off, and BUF_IN and VR_REF to VDD turn off MFP and the
amplifier's inputs. With BUF_IN pulled down instead, MFP conducted from the
pulled-up BUF_FB into VC, and the cell drew 57 uA in sleep on the schematic
at tt. With only BUF_IN pulled up, the same current found a path through the
amplifier's inputs (12 uA).

VBN boost
---------

When EN rises, VBN must charge the gates of every tail from the DAC current,
which is smallest at CODE 0. A 8/8 um MOS capacitor, charged through a
0.42/8 um PMOS, holds DLY low for a fixed time after EN rises. While it is low,
MBP, four copies of MPN (12 PMOS units), feeds VBN through two switches, and
MBND, four copies of the VBN diode, is switched onto VBN by MBSW (gate DLYB,
the inverted DLY). VBN is then charged by five times the current into five
times the diode, so it heads for each code's own voltage rather than for a
fixed level.

At today's tail size the boost buys little. The wake bench on the schematic,
worst over the 16 codes, gives these figures in us (scratch runs of commit
059da1d's sizes, with tail_a, tail_c, vbn_diode, replica_sink, cmfb_tail,
boost_diode and replica_return scaled in w and l alike):

.. list-table::
   :header-rows: 1

   * - tails
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - as drawn
     - 0.71
     - 0.63
     - 0.90
     - 0.54
     - 0.64
   * - twice the gate area
     - 0.77
     - 0.80
     - 0.94
     - 0.69
     - 0.70
   * - four times the gate area
     - 0.96
     - 1.18
     - 1.06
     - 1.07
     - 0.84
   * - four times, boost devices taken out
     - 1.07
     - 1.10
     - (not run)
     - 0.92
     - (not run)

With four times the tail area the cell still wakes in under 1.2 us, but it
does so with or without the boost, so VBN's charge is not what sets the wake
at these sizes. The worst codes move between CODE 0 and CODE 15 from corner to
corner. The boost stays for the larger tails that the offset study may ask for.

Figures
-------

Each figure below is from the run of ``.ci/run`` on a clean clone of d035a56
(build/signoff/gm_cell/spec), on the extracted gm_cell (parasitics rc), at the
corner's own supply, except the supply current, which is held at 1.8 V. The
figures are at the reset code (CODE 8) unless they name another code, and
range_at_end is 0 in every run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm_center_uS (60 to 90)
     - 75.8
     - 79.7
     - 71.3
     - 82.8
     - 73.2
   * - range_vpp (at least 0.5)
     - 0.707
     - 0.627
     - 0.689
     - 0.694
     - 0.752
   * - thd_0p5_db (at most -50)
     - -52.2
     - -49.3
     - -52.0
     - -49.0
     - -53.5
   * - hd3_0p5_db
     - -52.9
     - -51.6
     - -52.2
     - -52.0
     - -54.1
   * - vc_2f_0p5_mV
     - 0.040
     - 0.037
     - 0.017
     - 0.065
     - 0.043
   * - hd3_vc_0p5_db
     - -91.7
     - -90.5
     - -101.2
     - -83.6
     - -91.1
   * - idd_uA at 1.8 V (at most 180)
     - 119.8
     - 119.8
     - 122.1
     - 116.7
     - 120.2
   * - vout_cm_V (0.85 to 0.95)
     - 0.898
     - 0.898
     - 0.897
     - 0.899
     - 0.898
   * - rout_kohm
     - 1093
     - 992
     - 952
     - 1111
     - 1144
   * - tail_dI_pct
     - 2.54
     - 4.16
     - 2.24
     - 3.10
     - 1.91
   * - vc_V
     - 1.313
     - 1.238
     - 1.469
     - 1.194
     - 1.360
   * - vr_mV
     - 166
     - 152
     - 168
     - 163
     - 177
   * - replica_error_mV
     - -1.1
     - -3.4
     - 1.4
     - -2.5
     - 1.8
   * - buffer_gate_V
     - 0.557
     - 0.306
     - 0.783
     - 0.373
     - 0.761
   * - buffer_drain_V
     - 0.711
     - 0.936
     - 1.024
     - 0.480
     - 0.468
   * - gm_center_uS at CODE 0
     - 57.9
     - 61.8
     - 54.7
     - 64.7
     - 55.7
   * - range_vpp at CODE 0 (at least 0.5)
     - 0.759
     - 0.651
     - 0.730
     - 0.722
     - 0.825
   * - thd_0p5_db at CODE 0 (at most -50)
     - -48.4
     - -46.3
     - -49.9
     - -45.5
     - -49.0
   * - hd3_0p5_db at CODE 0
     - -49.0
     - -48.4
     - -50.1
     - -48.4
     - -49.5
   * - vc_2f_0p5_mV at CODE 0
     - 0.065
     - 0.035
     - 0.032
     - 0.098
     - 0.074
   * - tail_dI_pct at CODE 0
     - 2.25
     - 3.40
     - 1.96
     - 2.76
     - 1.76
   * - vc_V at CODE 0
     - 1.242
     - 1.188
     - 1.359
     - 1.155
     - 1.277
   * - replica_error_mV at CODE 0
     - -1.7
     - -4.1
     - -0.3
     - -2.9
     - 0.1
   * - buffer_gate_V at CODE 0
     - 0.472
     - 0.246
     - 0.647
     - 0.327
     - 0.660
   * - buffer_drain_V at CODE 0
     - 0.639
     - 0.886
     - 0.884
     - 0.441
     - 0.384
   * - gm_center_uS at CODE 15
     - 91.3
     - 95.2
     - 84.2
     - 99.0
     - 87.3
   * - range_vpp at CODE 15 (at least 0.5)
     - 0.687
     - 0.630
     - 0.718
     - 0.680
     - 0.730
   * - thd_0p5_db at CODE 15 (at most -50)
     - -51.9
     - -50.6
     - -53.0
     - -49.8
     - -53.0
   * - hd3_0p5_db at CODE 15
     - -52.4
     - -52.3
     - -53.1
     - -51.7
     - -53.4
   * - vc_2f_0p5_mV at CODE 15
     - 0.024
     - 0.045
     - 0.008
     - 0.052
     - 0.023
   * - tail_dI_pct at CODE 15
     - 2.89
     - 5.06
     - 2.62
     - 3.51
     - 2.11
   * - vc_V at CODE 15
     - 1.382
     - 1.287
     - 1.561
     - 1.232
     - 1.434
   * - replica_error_mV at CODE 15
     - -0.4
     - -2.9
     - 5.8
     - -2.2
     - 5.6
   * - buffer_gate_V at CODE 15
     - 0.640
     - 0.364
     - 0.903
     - 0.418
     - 0.849
   * - buffer_drain_V at CODE 15
     - 0.780
     - 0.985
     - 1.337
     - 0.518
     - 0.542
   * - hd3_0p8_db (stretch, at most -69)
     - -41.6
     - -38.9
     - -42.1
     - -39.6
     - -43.0
   * - t_wake_us, worst code (at most 2)
     - 1.369
     - 1.191
     - 1.526
     - 1.027
     - 1.169
   * - idd_pd_nA (stretch, at most 100)
     - 1.6
     - 1.1
     - 2.4
     - 1.5
     - 64.2
   * - fu_reach_pct (at most 2)
     - 0.96
     - 4.43
     - 15.54
     - 0.40
     - 0.57
   * - fu_reach_code
     - 14
     - 15
     - 15
     - 7
     - 12
   * - fu_step_pct (at most 4)
     - 3.88
     - 3.59
     - 3.87
     - 3.48
     - 3.96
   * - fu_monotonic (1)
     - 1
     - 1
     - 1
     - 1
     - 1

Over the 40 fixed-seed mismatch samples at tt (the same run), vout_cm_V lies
between 0.888 and 0.903 V, gm_center_uS between 69.6 and 85.4 uA/V
(sigma 3.9) and range_vpp between 0.607 and 0.869 Vpp, so those rows hold.
The input-referred offset spreads from -11.5 to 8.4 mV (sigma 4.0 mV), and
7 samples miss the project's bound of +-5 mV. Which devices cause the spread is
attributed in the sizer's offset study, which comes with the second part of
the sizer. Gm under mismatch spreads about twice as far as on the first cell
(sigma 2.3 uA/V), because the replica current, its reference and the loop
amplifier's offset all move the triode conductance. Four times the gate area
for the amplifier and the reference took sigma from 5.7 to 4.2 uA/V in 20
schematic samples at the same currents (scratch runs).
The integrator's DC gain, Gm times rout, is about 83 at tt. The tails move by
1.9 to 4.2 % over Vid = +-0.4 V at CODE 8, and by up to 5.1 % at ss_cold and
CODE 15. On the first cell the range at CODE 0 was a fragile figure, with the
5 % crossing on a slope of 0.25 to 0.6 per volt of Vid; on this cell CODE 0
keeps 0.65 to 0.82 Vpp.


Bench
-----

The dc bench (benches/dc.sp, written by laura/bench.tcl) ramps Vid from -0.8 V
to +0.8 V in a transient of 1.6 ms, with the outputs held at 0.9 V. Output
points are 2 mV apart at CODE 0 and 4 mV apart at the other codes, and the
mismatch samples (tt, CODE 8) sweep only +-0.6 V. The ramp stands in for a dc
sweep because the sign-off runs ngspice in its HSPICE compatibility mode, in
which a dc sweep solves every point from a cold start. On the extracted cell
that took 60 to 330 s a run, and the ramp takes most of a run, mainly in
factorising the RC netlist's 2073 equations (20.9 s of the 27 s that the 2 ms
ramp took at tt, by ngspice's rusage). The ramp ran from -1 V to +1 V until
the widest range (1.32 Vpp at ss_hot CODE 15) showed that +-0.8 V is enough.
After the sweep the outputs are freed over 40 us onto the bench resistor for
the common mode and the supply current.

The coarser points, the shorter sample sweep and the shorter release save CI
time. They were run on the extracted netlists of the CI build of 10166eb,
where 4 mV points moved the range at CODE 8 and 15 and in the 40 samples by at
most 0.06 %, Gm(0) by 0.004 %, the tail figure by 0.02 % and the offset by
0.23 uV. The release over 40 us instead of 200 us left the common mode within
1 uV and the supply current within 0.001 %. At CODE 0 the 5 % edge lies on a
slope of only 0.25 to 0.6 per volt, and any change of the points moves it by
the solver's noise. 4 mV moved the ss_cold range by 0.36 %, 3.2 mV the ff_cold
range by 0.45 %, and 1 mV and 0.5 mV points gave ranges 0.05 % apart that lie
within 0.2 % of the 2 mV figure, so CODE 0 keeps 2 mV. The widest sample
(0.872 Vpp, sample 3) has its edge at 0.436 V, so +-0.6 V holds it and the
+-0.4 V of the tail figure, and its figures from the cut sweep are those of the
whole one (tests/measure.test).

The tail currents are read from copies of the tails, driven
by the cell's own VBN and source voltages, because the extracted netlist
renames the cell's devices.

Gm at each point is the slope of a least-squares cubic fitted to Iout over
+-30 mV around it, and the range is twice the smaller Vid at which Gm first
leaves 5 % of its value at Vid = 0. The fit keeps solver noise out of the
edge. It holds the range of a test curve within 0.2 % over 20 draws of 0.2 nA
rms noise on Iout (tests/measure.test), where a +-20 mV window let it spread
0.6 % and differences of neighbouring 2 mV points 2.9 %.

Sign-off runs ngspice with its Sparse solver, not KLU. Magic lists the lines
of the RC netlist in a different order from one extraction of the same GDS to
the next, and with KLU the solution depended on that order. Two CI runs of
the same source gave ranges up to 4.6 % apart with neighbour differences and
0.6 % with the fit. We reran one extracted netlist as Magic wrote it and with
its lines shuffled (tests/shuffle_netlist.tcl, seed 7). With KLU the ss_cold
CODE 0 range came out at 0.2147 and 0.2191 Vpp, and the tt run of the
shuffled netlist had not finished after 15 minutes, where the first order took
12 s. With Sparse both orders gave 0.21557 Vpp at ss_cold CODE 0 and
0.782249 Vpp at tt, and a run takes about 30 s. The KLU tables at ss_cold
CODE 0 stay in tests/cases/dc_code0_order, and the fit does not bring those
two within 0.5 %, a miss that is listed in signoff/pending.

A range that runs to the end of the sweep would only be a lower bound. The
bench prints range_at_end, which is 1 when Gm stays in band up to either end,
and the project rows range_inside_sweep and range_inside_sweep_codes require
0 at codes 0, 8 and 15 at every corner. The old sweep of +-0.6 V was too short
at ss_hot CODE 15, where the range is about 1.3 Vpp.

Sine and two-tone benches
-------------------------

The thd bench (benches/thd.sp) drives a differential sine at 10 MHz around
0.9 V into gm_cell, whose outputs integrate on their own 1.2 pF MIM loads, the
filter's capacitive load. A 500 kOhm bench resistor across the outputs holds
their differential DC. With rout near 1.1 MOhm a side at tt, it puts the pole
of the output near 0.65 MHz, well below the signal. The first half period runs
at half amplitude, so the integrators start at the middle of their swing and
only the resistor's small phase error is left to settle. The transient runs
25 periods in steps of 1.25 ns, 80 points a period, and keeps periods 20 to
24, cut from linearize's output one period after saving starts, because
linearize puts its first point at the start of saving. The maximum step equals
the output step, so linearize only copies simulated points.

The bench was cut down from 30 periods at 1 ns to save CI time, each change run
on the extracted netlists of the CI build of 10166eb. The settling could not be
cut. After 9 periods instead of 19 the waveform still drifted by -77 to -79 dB
against the -80 dB test below, and after 14 periods HD2 still moved by 0.4 dB.
Five periods in the window give the figures of ten within 0.04 dB. The 1.25 ns
step moves no THD or HD3 figure by more than 0.011 dB and HD2 by 0.06 dB. A
1 ns grid with steps of up to 1.5 ns moved THD by 0.05 dB and raised the floor
of an ideal linear Gm from -108 dB to -95 dB, because linearize then
interpolates between steps, and 1.5625 ns steps moved THD by 0.08 dB.
tests/thdbench.test holds the step against its half at ff_cold CODE 0 on the
schematic and the floor below -100 dB.

The figures are those of the output current, harmonics 2 to 7, as
"Extending the linear range of the Gm cell to reduce distortion in Gm-C
filters" defines THD (section 2-4-2). Read from the capacitor voltage,
harmonic k is a k-th of its current, so the post-processing
(laura/spectrum.tcl) multiplies it by k. The voltage figures (thd_0p5_v_db,
hd3_0p5_v_db) are printed as information, and so is vc_2f_0p5_mV, the ripple
of VC at twice the signal frequency, which sets most of the distortion (see
the design note on linearity). The DFT runs on the exact bins of a window
that must hold a whole number of periods on a uniform step. A window that
does not, or a waveform whose drift over the window would leak more than
-80 dB into the harmonics, is refused. The 0.8 Vpp run (hd3_0p8_db, a stretch
row) runs only at CODE 8, and the rows at CODE 0 and CODE 15 leave it out.

The im3 bench (benches/im3.sp) drives two tones at 10 and 10.1 MHz, 0.25 Vpp
each, on the same load. After 2 us it keeps one whole period of the 100 kHz
difference, 10 us, so both tones and both third-order products (9.9 and
10.2 MHz) fall on whole bins. im3_db is the worse of the two products against
its neighbouring tone, each referred to the output current by its frequency
ratio. It steps by 1.25 ns as the sine bench does, which moved IM3 by 0.001 dB.
The two-tone run still takes about 6 minutes on the extracted cell, so sign-off
runs it at tt and ``make characterise`` at the other four corners.

The tests (tests/thdbench.test, tests/spectrum.test) hold the post-processing
to closed forms and second simulations. A cubic stand-in for the cell gives
HD3 = -50.118 dB against -50.184 dB from a3 A^2 / (4 a1), -42.077 against
-42.144 dB at 0.8 Vpp, and IM3 -52.697 against -52.663 dB. A linear stand-in
gives a floor of -113 dB. Gm from the fundamental at 20 mVpp on the schematic
is 69.5 uA/V against the dc bench's 73.3 uA/V (the MIM capacitance taken from
an .ac run, 1.2054 pF). HD3 of a 100 kHz sine on held outputs is -68.97 dB
against -69.48 dB from the static curve, and halving the time step moves the
schematic's 10 MHz HD3 from -46.068 to -46.106 dB.

The sine figures and the IM3 figure at tt below are from the CI run of commit
b5be4e1, ``.ci/run`` on a clean clone, on the extracted gm_cell at each
corner's own supply. The rows are at CODE 8 unless they name another code.
They are current-referred unless they say otherwise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - thd_0p5_db (at most -50)
     - -47.3
     - -43.1
     - -51.2
     - -41.5
     - -50.6
   * - hd3_0p5_db
     - -47.5
     - -43.2
     - -51.4
     - -41.6
     - -51.0
   * - hd2_0p5_db
     - -64.2
     - -62.9
     - -64.9
     - -64.9
     - -65.1
   * - thd_0p5_v_db, on the capacitor
     - -56.8
     - -52.6
     - -60.5
     - -51.1
     - -60.1
   * - vc_2f_0p5_mV
     - 2.38
     - 3.24
     - 1.70
     - 3.62
     - 1.82
   * - thd_0p8_db
     - -36.7
     - -33.2
     - -40.6
     - -32.0
     - -39.4
   * - hd3_0p8_db (stretch, at most -69)
     - -36.7
     - -33.2
     - -40.6
     - -32.0
     - -39.4
   * - thd_0p5_db at CODE 0 (at most -50)
     - -42.4
     - -37.7
     - -44.3
     - -36.9
     - -44.5
   * - vc_2f_0p5_mV at CODE 0
     - 3.54
     - 5.22
     - 2.26
     - 5.82
     - 2.54
   * - thd_0p5_db at CODE 15 (at most -50)
     - -50.4
     - -47.6
     - -58.3
     - -44.5
     - -52.8
   * - vc_2f_0p5_mV at CODE 15
     - 1.85
     - 2.36
     - 1.43
     - 2.70
     - 1.48
   * - im3_db (stretch, at most -50)
     - -61.9
     - -55.1
     - -63.4
     - -56.7
     - -63.9

The IM3 figures beyond tt come from ``make characterise`` on the work tree of
commit fbb514f (build/characterise/im3), before the replica switch was added.
That cell gave the same IM3 at tt, and sine figures within 0.1 dB of those
above (CI run of 7e52d1f).
On the first cell, THD at 0.5 Vpp met -50 dB at the hot corners at CODE 8, at tt
and the hot corners at CODE 15, and nowhere at CODE 0. The worst figure was -36.9 dB at
ff_cold and CODE 0. Across corners and
codes the figure followed the ripple of VC at twice the signal frequency, which
was largest at the cold corners and at CODE 0, where the VC branch carried half
its CODE 8 current. The design note on linearity traces the distortion to that
ripple, which the second cell's VC buffer takes down by about 40 dB.

On the first cell, over 40 fixed-seed mismatch samples at tt and CODE 8 (``make characterise``,
signoff/characterise.toml, build/characterise/thd_mismatch), thd_0p5_db lies
between -48.1 and -46.7 dB with a standard deviation of 0.38 dB, against
-47.3 dB without mismatch, and vc_2f_0p5_mV between 2.17 and 2.61 mV. HD2,
which mismatch alone makes, spreads from -71.1 to -59.8 dB and stays well
below HD3. Mismatch therefore moves the figure by about 1 dB, far less than
the corners do.

Power-down and wake-up
----------------------

The pd bench (benches/pd.sp) holds EN low with the bias block's reference
source off, the inputs and VCM at 0.9 V and the outputs on their MIM loads.
idd_pd_nA is the current into the cell's VDD pin plus the current into its
IREF pin, which the bias block draws from the same supply. The bench also
prints the same sum with VCM at 0 V (idd_pd_vcm0_nA) and, as information, the
current into IREF with the reference source on (iref_pd_on_uA). Sign-off runs
ngspice with rshunt = 1e12 Ohm, a resistor from every node to ground, and the
post-processing prints the value from the run's own deck (rshunt_ohm). The
shunts carry current of their own in sleep, so the deck repeats the first
operating point with rshunt at 1e15 Ohm and prints the difference as
shunt_pd_nA, 0.66 to 0.83 nA over the corners. Reading the floor from the node
voltages of the operating point was tried first and came out low, because
ngspice also shunts the internal drain and source nodes of every device
without writing them (tests/pdbench.test).

The first cell drew 44 to 74 uA in sleep with VCM at 0.9 V. The replica
follower MIR, with its drain on VDD and its gate on VCM, kept conducting into
MPDR, which pulls VB_REF to VSS. A PMOS switch now opens MIR's drain in
power-down. With VCM at 0 V MIR is off anyway, and the figure was near the
shunt floor before and after the change. The figures are from
``signoff sim signoff/gm_cell.toml pd`` on the extracted cell, before and after
the switch was added, on the work tree of commit f867592 with the pd bench
added.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - idd_pd_nA, without the switch
     - 60019
     - 44928
     - 44012
     - 73503
     - 73789
   * - idd_pd_nA (stretch, at most 100)
     - 1.16
     - 0.74
     - 1.68
     - 0.99
     - 53.4
   * - idd_pd_vcm0_nA, without the switch
     - 0.83
     - 0.73
     - 0.83
     - 0.92
     - 1.16
   * - idd_pd_vcm0_nA
     - 0.84
     - 0.72
     - 0.85
     - 0.92
     - 1.19
   * - shunt_pd_nA
     - 0.75
     - 0.66
     - 0.67
     - 0.83
     - 0.82
   * - iref_pd_on_uA
     - 4.99
     - 3.54
     - 4.97
     - 5.00
     - 5.01

Apart from the shunts, the sleep current is leakage, largest at ff_hot with 53 nA
with VCM at 0.9 V against 1.2 nA with VCM at 0 V. At ss_cold the bench's own PMOS mirror runs out of
headroom at 1.62 V with IREF near 1.48 V, so less than 5 uA flows into the pin
there.

The wake bench (benches/wake.sp) starts the cell in the pd bench's sleep
state. EN and the reference source rise on the same 1 ns edge at 100 ns. Vid
is 10 mV and 10 kOhm is placed across the outputs, so that the load's time
constant stays near 6 ns and the CMFB is not overdriven. One deck runs the 16
codes one after the other, each a 2.7 us transient. t_wake is the time from the
EN edge to the last moment at which vod leaves 2 % of its final value or the
output common mode leaves 0.9 V +- 50 mV, whichever is later. The final value
is the mean of vod from 2.2 us to 2.7 us, which must itself stay within 0.2 %, and
neither last exit may fall inside that window (laura/wake.tcl). The window
starts 2.1 us after the edge, so a wake at the 2 us limit still ends before
it. The row takes the worst code.

The band of 2 % is 40 to 100 uV of vod, against the 0.9 mV that the default
RELTOL allows on a 0.9 V node, so the deck sets RELTOL to 1e-4 and a maximum
step of 20 ns. It integrates with Gear, because trapezoidal steps of 20 ns
rang by +-0.25 % on vod at ff_hot once the cell had settled, which failed the
window's own 0.2 % test. At ss_cold, RELTOL of 5e-5 and a 10 ns step moved the
worst t_wake from 0.609 to 0.618 us. Each corner's run takes about 3 minutes.

Because the load is floating, it carries half of I(OUTP) - I(OUTN), and the
post-processing reads Gm as 2 vod / (10 kOhm x 10 mV). rout of both sides
shunts the load a little. At tt and CODE 8, gm_wake_c8_uS is 72.87 uA/V
against 73.19 x 2183 / 2193 = 72.86 uA/V from the dc bench. A stand-in with
an ideal Gm that turns on with a 200 ns time constant reads t_wake within
0.5 ns of 200 ns x ln 50 (tests/wakebench.test).

The wake figures are from ``signoff sim signoff/gm_cell.toml wake`` at every
corner on the extracted cell, on the same work tree as the pd figures with the
switch in place. CODE 0 is the slowest code at every corner, because its DAC
current is the smallest, and CODE 15 the fastest.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - t_wake_us, worst of 16 codes (at most 2)
     - 0.499
     - 0.609
     - 0.467
     - 0.473
     - 0.316
   * - t_wake_us at CODE 8
     - 0.276
     - 0.347
     - 0.298
     - 0.299
     - 0.230
   * - t_wake_us at CODE 15
     - 0.224
     - 0.277
     - 0.257
     - 0.219
     - 0.201
   * - gm_wake_c8_uS
     - 72.87
     - 76.46
     - 65.06
     - 79.46
     - 68.96

Sleep can start in the middle of a signal. The rewake bench (benches/rewake.sp)
runs a 0.8 Vpp sine at 10 MHz on the thd bench's 500 kOhm load and drops EN
and the reference source at a positive peak. The load is then opened, so the
MIM loads keep what they hold, and the input falls to 10 mV. After 20 us of
sleep the cell wakes into the wake bench's load at CODE 0. At ss_cold the
outputs sit at 0.778 and 0.747 V when EN rises (common mode 0.763 V, 31.5 mV
apart), and t_wake is 0.542 us, against 0.609 us from the clean sleep state.
The project row wake_after_sine holds it to 2 us at ss_cold.


Tuning
------

The filter tunes its integrators by CODE. At every corner some code must bring
the unity-gain frequency fu = Gm / (2 pi C_L) within 2 % of 9.81 MHz, the Gm
centre of 74 uA/V on 1.2 pF, and fu must rise at every step of the code by at
most 4 %. The nominal is worked out from spec/gm_cell.spec, so the bench and the
spec cannot disagree.

The tune bench (benches/tune.sp) drives a differential AC input of 1 V around
0.9 V into the cell with its own MIM loads and nothing else on the outputs. One
deck runs an .ac sweep from 4 to 25 MHz (40 points a decade) at each of the 16 codes and reads fu
where |V(OUTP) - V(OUTN)| falls through |Vid|. The operating point needs no
resistor across the outputs, because the cell's own output resistance holds it.
A 10 MOhm resistor would move fu by 0.006 %. laura/tunepost.tcl gives the
largest step between neighbouring codes against the lower code (a fall counts
by its size), whether every step rises, and the distance of the nearest code
from the nominal. A code without a value stops the post-processing, and no
figure is printed. The deck takes about 2 s at one corner on the schematic and
about 2 minutes on the extracted cell.

On the first cell's schematic at CODE 8 and tt, the dc bench's Gm of 73.24 uA/V on the MIM alone (1.2054 pF
from the kit's model) would give 9.670 MHz, while the bench reads 9.188 MHz,
4.99 % lower. The core's own devices add 64 fF at each output,
and with the whole 1.2696 pF, read from an .ac run with the outputs driven,
the two agree within 0.07 %. The same capacitance accounts for the 69.5 uA/V
that the thd bench's fundamental gives against the dc bench's 73.3 uA/V
(tests/tunebench.test). The tests run ngspice without sign-off's
``ngbehavior=hsa``, under which the same deck reads fu 0.2 % higher (9.207 MHz).

The figures below are from the tune deck of the run of ``.ci/run`` on a clean
clone of d035a56 on the extracted cell, at every corner; the project's CI run
of the same commit printed the same reach figures. One step adds one unit to
24 fixed ones, so the steps run from about 3.5 to 4.0 % at CODE 0 down to about
2.5 % at CODE 15, and the largest, 3.96 % at ff_hot, keeps 0.04 % of margin.
fu at the reset code spreads from 7.02 MHz (ss_hot) to 10.05 MHz (ff_cold). At tt
it is 18 % below Gm(0) / (2 pi x 1.2 pF) with the dc bench's Gm(0) of 75.8 uA/V,
because the device and wiring capacitance on the outputs adds to the MIM and Gm
rolls off a little at 8 MHz, so every corner but ff_cold sits low at the reset
code, and ss_hot and ss_cold run out of code. Raising the
current for ss_hot would run VC into the supply there at CODE 15, so the
choice of F, the reset code and the triode overdrive is left to the sizer.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - fu at CODE 0 (MHz)
     - 6.32
     - 6.10
     - 5.39
     - 7.85
     - 6.75
   * - fu at CODE 4 (MHz)
     - 7.29
     - 6.97
     - 6.22
     - 8.94
     - 7.82
   * - fu at CODE 8 (MHz)
     - 8.27
     - 7.85
     - 7.02
     - 10.05
     - 8.86
   * - fu at CODE 12 (MHz)
     - 9.24
     - 8.73
     - 7.78
     - 11.17
     - 9.87
   * - fu at CODE 15 (MHz)
     - 9.96
     - 9.38
     - 8.29
     - 12.01
     - 10.57
   * - fu_reach_pct (at most 2)
     - 0.96
     - 4.43
     - 15.54
     - 0.40
     - 0.57
   * - nearest code
     - 14
     - 15
     - 15
     - 7
     - 12
   * - fu_step_pct (at most 4)
     - 3.88
     - 3.59
     - 3.87
     - 3.48
     - 3.96
   * - fu_monotonic
     - 1
     - 1
     - 1
     - 1
     - 1

Gm model
--------

LAURA's model (laura/model.tcl) is the one the sizer will stand on. Each input
device follows the square law, I = K/2 (Vgs - Vth)^2 with g_m = sqrt(2 I K),
and its threshold is taken at its own body-to-source voltage,
Vth = Vth0 + gamma (sqrt(2 phiF + VSB) - sqrt(2 phiF)). Each degeneration device
follows the triode law of "Extending the linear range of the Gm cell to reduce
distortion in Gm-C filters" (section 3-2-1), K ((Vgs - Vth) Vds - Vds^2 / 2),
with its lower node as the source and its gate on VC. A pair is solved at any
Vid for the current that the triode device carries between the two sources,
with every threshold at its own instantaneous VSB, so n = 1 + gmb/gm is not an
input but comes out of the solve. The cell's Iout is the sum of pairs A, B and
C, and Gm(Vid) is its derivative.

Two corrections to the plain laws were needed, and both were found by comparing
the model with the schematic:

* The Vds^2 term of the triode law carries the bulk-charge factor 1 + eta, where
  eta = dVth/dVSB at the source. Without it, the source end's body effect makes
  a symmetric triode device expansive by eta Vds^2 / 2, and the model read Gm(0)
  14 % high with an expanding Gm curve.
* K and Vth of the inputs are taken at each device's own current. The inputs
  run in moderate inversion (gm^2 / 2 Id of one 10/1 unit rises from 4.6e-4 to
  1.0e-3 A/V^2 between CODE 0 and CODE 15 at ss_cold), so no single K serves
  every code.

The fits (laura/extract.tcl) come from drain current only, never from gm. One
ngspice run a corner sweeps Vgs of one unit of each size group at ten
body-to-source voltages from -0.3 to 0.9 V. A saturated device (Vds 0.6 V) is
fitted with a line through sqrt(Id) against Vgs, over currents within a factor
of two of each level of a ladder from 0.25 to 16 uA. A triode device (Vds 20 mV)
is fitted with a line through Id / Vds over conductances within a factor of two
of levels from 2.5 to 40 uS. Vth0, gamma and phiF come from the thresholds at
the ten VSB values. The model takes the fit at each device's level by
interpolation in log(level), and refuses a level outside the ladder.

``laura report`` runs the fits, the dc bench's operating point and Gm sweep on
the schematic at every corner and at codes 0, 8 and 15, with and without the
shift, and an .ac run at tt and CODE 8, 36 ngspice runs in build/prediction. The
model is fed the bias of each operating point (tail currents, VC and the two
well voltages) and predicts the rest. It writes doc/prediction.rst, which holds
every table with the runs that made it. The figures below come from ``laura
report`` on commit 2ea83b5, the second cell.

At every corner and code, sqrt(2 I K) of each input device at its own current
lies within 0.0 to 4.0 % of ngspice's gm, and the cell's Gm(0) within 0.3 to
2.2 % of the dc bench (the model reads low at every point). The prediction test
(tests/prediction.test) holds both to 20 % at all five corners and the three
codes. The test patch that drops the factor 2 under the square root moved
every device gm by 26.7 to 29.0 % on the first cell and fails the test. It does
not move the cell's Gm(0) at all, because the large-signal solve works on the
current law and never calls sqrt(2 I K). The small-signal model does call it,
so the patch also fails the comparison against the .ac run.

The model predicts the shape of the Gm curve less well. Within +-0.25 V it stays
within 0.6 to 8.4 % of the bench's curve, worst at CODE 0 and at ff_cold. Its
range is short by up to 0.24 Vpp at the cold corners (ff_cold CODE 0: 0.530
against 0.768 Vpp) and long by up to 0.17 Vpp at ss_hot CODE 15. On the first
cell the model missed the swelling of the curve at CODE 0, where the
degeneration devices ran close to threshold, and read 0.46 to 0.59 Vpp where
the bench gave 0.14 to 0.21 Vpp. The second cell no longer runs there. The
sizer will use the model to start and correct its targets from simulated
curves, as the plan has it.

Without the shift (the shifted-well inputs moved to VB_REF in a copy of the
netlist) the bench's range changes by at most 0.024 Vpp, and the model's by at
most 0.005 Vpp. This agrees with the plan's finding that a shift of about 20 mV does
nothing for pairs this heavily degenerated.

The source nodes give the model Gm against frequency. From the operating point
it takes each input device's source and drain charges against its gate and
source, its source junction, the tail's drain and the triode device's two ends,
and solves the two source nodes of each pair at each frequency. ngspice's cdg
leaves out the gate-drain overlap, which BSIM4 reports on its own as cgdo, so
the model adds it back. At tt and CODE 8 the .ac run gives a Gm that rises by
0.07 % at 10 MHz, 0.71 % at 31.6 MHz and 6.9 % at 100 MHz, with a phase of
-1.5, -4.9 and -15.0 degrees. The model gives 0.07 %, 0.68 % and 6.7 %, and the
same phases to 0.1 degree. The source-node pole therefore moves Gm by under
0.1 % at the signal frequency and 0.3 % at twice it, so the 10 MHz distortion
of the first cell came from the ripple of VC rather
than from the source nodes. The test compares the rise and the phase at
100 MHz with the .ac run, within 2 points and 2 degrees.
