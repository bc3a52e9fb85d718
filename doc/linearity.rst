Linearity of gm_cell at 10 MHz
==============================

At tt and CODE 8 the extracted gm_cell reaches an HD3 of -71.5 dB at 0.5 Vpp
on its static curve, yet -47.4 dB at 10 MHz. Most of that gap is the ripple of
VC, the gate bias of the degeneration devices, at twice the signal frequency.
The degeneration devices pump charge into VC at 2f, VC's high impedance turns
it into a ripple of a few millivolts, and the ripple modulates the
degeneration conductance, so Gm itself moves at 2f and the output gets a third
harmonic. This note shows the measurements that lead there and what the sizer
must take from them.

Every figure below comes from one run of ``tclsh study/linearity.tcl -j 6``,
the last step of ``make characterise``, at commit c183382, on the schematic
(cells/) and on the extraction of gm_cell (parasitics rc) that the thd step
of ``make characterise`` made at tt. An earlier run of the study at commit
fbb514f on another extraction of the same layout gave the same figures to the
last digit printed. The script writes its report to
build/study/linearity/report.txt, with every run's wall time. Each run is the
thd bench of the sign-off (benches/thd.sp, written by laura/bench.tcl) with
one change, and the figures are those of the output current, harmonics 2 to 7,
post-processed by laura/spectrum.tcl as in the sign-off. The corner figures
quoted at the end are from the CI run named there.

Distortion against frequency
----------------------------

The static figures come from the dc bench's Iout(Vid) curve, sampled along one
period of a 0.5 Vpp sine. The 1, 3 and 10 MHz runs hold the outputs on 0.9 V
sources and read the current in them, so that no load or bench resistor
enters. The last row is the sign-off bench itself, on the MIM loads.

.. list-table:: HD3 and THD at 0.5 Vpp, dB
   :header-rows: 1

   * - case
     - extracted HD3
     - extracted THD
     - schematic HD3
     - schematic THD
   * - static curve
     - -71.5
     - -62.4
     - -69.5
     - -61.9
   * - held outputs, 1 MHz
     - -58.2
     - -56.9
     - -58.4
     - -57.1
   * - held outputs, 3 MHz
     - -51.0
     - -50.7
     - -50.8
     - -50.5
   * - held outputs, 10 MHz
     - -48.2
     - -48.0
     - -46.7
     - -46.6
   * - MIM load, 10 MHz
     - -47.4
     - -47.3
     - -46.2
     - -46.1

At 1 MHz the cell is already 13 dB worse than its static curve, and HD3 then
rises by about 7 dB from 1 to 3 MHz. The load makes little difference (0.8 dB
between held outputs and the MIM load at 10 MHz), so the distortion is made
at the input side of the cell, not by the output swing. The static THD is set
by HD5, because the shifted pairs cancel most of the static third-order term
near 0.5 Vpp.

Distortion against amplitude
----------------------------

.. list-table:: 10 MHz on the MIM load, dB, and the VC ripple at 2f
   :header-rows: 1

   * - Vpp
     - extracted HD3
     - extracted THD
     - static HD3
     - VC at 2f, mV
   * - 0.1
     - -74.8
     - -72.6
     - -71.7
     - 0.072
   * - 0.2
     - -63.3
     - -62.7
     - -59.8
     - 0.33
   * - 0.25
     - -61.8
     - -61.0
     - -58.6
     - 0.542
   * - 0.3
     - -59.5
     - -58.7
     - -58.4
     - 0.808
   * - 0.4
     - -53.0
     - -52.6
     - -60.6
     - 1.498
   * - 0.5
     - -47.4
     - -47.3
     - -71.5
     - 2.393
   * - 0.6
     - -43.1
     - -43.0
     - -62.1
     - 3.486
   * - 0.7
     - -39.6
     - -39.5
     - -53.1
     - 4.763
   * - 0.8
     - -36.7
     - -36.6
     - -48.0
     - 6.207

From 0.2 to 0.5 Vpp HD3 at 10 MHz grows close to the square of the amplitude
(about 16 dB for 8 dB of amplitude), and faster beyond, while the static HD3
goes through the null of the shift near 0.5 Vpp. The ripple of VC at 2f grows
with the square of the amplitude (4.1 to 4.6 times for each doubling).

Which node carries the signal
-----------------------------

The table gives the amplitude at 10 and 20 MHz of the bias and well nodes and
of the six source nodes, in the 0.5 Vpp run on the MIM load.

.. list-table:: Node amplitudes, mV
   :header-rows: 1

   * - node
     - extracted f
     - extracted 2f
     - schematic f
     - schematic 2f
   * - VC
     - 0.144
     - 2.393
     - 0.000
     - 2.999
   * - VBN
     - 0.093
     - 0.188
     - 0.000
     - 0.194
   * - VB_SH
     - 3.498
     - 0.392
     - 0.000
     - 0.881
   * - VB_REF
     - 0.282
     - 0.100
     - 0.000
     - 0.126
   * - SA1
     - 86.867
     - 1.451
     - 87.257
     - 1.406
   * - SA2
     - 87.284
     - 1.238
     - 87.009
     - 1.155
   * - SB1
     - 86.101
     - 1.267
     - 87.009
     - 1.155
   * - SB2
     - 87.004
     - 1.454
     - 87.257
     - 1.406
   * - SC1
     - 86.651
     - 1.524
     - 87.048
     - 1.443
   * - SC2
     - 86.766
     - 1.513
     - 87.048
     - 1.443

The sources swing by 87 mV at f, in antiphase within each pair, as they must.
Of the bias nodes only VC carries a 2f signal of note, 2.4 mV on the
extracted cell and 3.0 mV on the schematic, more than the 1.2 to 1.5 mV of
2f at the sources. VB_SH picks up 3.5 mV at f on the extracted cell, which
holding it shows to be harmless.

One suspect at a time
---------------------

Each row changes one thing in a copy of the bench. A held node sits on an
ideal source at its own operating point (a 1 TOhm tie during the operating
point, then 1 mOhm). "Source-net wiring C removed" deletes every extracted
capacitor on the six source nets, 240.8 fF in all. The replay row holds VC and
plays back the waveform recorded in the baseline run, ten whole periods
repeated from t = 0, so it keeps its phase against the input.

.. list-table:: 10 MHz, 0.5 Vpp, MIM load, dB
   :header-rows: 1

   * - case
     - extracted HD3
     - extracted THD
     - schematic HD3
     - schematic THD
   * - baseline
     - -47.4
     - -47.3
     - -46.2
     - -46.1
   * - VC held
     - -52.4
     - -51.7
     - -58.4
     - -57.1
   * - VBN held
     - -48.3
     - -48.0
     - -46.8
     - -46.7
   * - VB_SH and VB_REF held
     - -47.5
     - -47.3
     - -46.2
     - -46.1
   * - source-net wiring C removed
     - -47.4
     - -47.2
     - -
     - -
   * - VC held, its recorded ripple put back
     - -47.4
     - -47.2
     - -46.2
     - -46.1
   * - VC and VBN held
     - -53.6
     - -52.7
     - -61.3
     - -59.2
   * - VC, VB_SH and VB_REF held
     - -52.2
     - -51.9
     - -57.6
     - -56.5
   * - VC held, source-net C removed
     - -55.8
     - -54.4
     - -
     - -
   * - all four held, source-net C removed
     - -57.6
     - -56.5
     - -
     - -
   * - VC bypassed to VSS by 2 pF
     - -52.6
     - -51.9
     - -57.9
     - -56.8

Holding VC gains 5 dB on the extracted cell and 12 dB on the schematic, and
putting its recorded ripple back restores the baseline to 0.1 dB, so the
ripple alone carries that part of the distortion. VBN is worth about 1 dB and
the two well biases nothing. The source-net wiring capacitance does nothing
while VC ripples, but with VC held its removal gains another 3.4 dB, and with
all four bias nodes held and the wiring removed the extracted cell reaches
-57.6 dB, close to the schematic with VC held. What remains on the
schematic with VC held, -58.4 dB against -69.5 dB static, is presumably the
frequency dependence of the devices' own capacitances at the source nodes,
which this study does not take apart. A 2 pF capacitor from VC to VSS does as well as
an ideal VC (-52.6 against -52.4 dB on the extracted cell).

Where the ripple comes from
---------------------------

A triode device whose two ends swing in antiphase holds a gate charge that
depends on the square of its drain-source voltage. With the channel charge
density Cox (V0 - n u) along the channel, where V0 is the overdrive at the
midpoint and u the channel potential from the midpoint, the gate charge is
W L Cox (V0 + n^2 vds^2 / (12 V0)). For vds = Vd sin(wt) the charge at 2w has
the amplitude W L Cox n^2 Vd^2 / (24 V0), and the gate current twice w times
that. For one pair A device at its operating point (Cgg = 34.9 fF, Vth =
0.621 V with its body on VSS, n = 1 + gmbs/gm = 1.22, V0 = 0.291 V) and
Vd = 174.3 mV, this gives 28.4 nA at 20 MHz. The device model, driven alone
with the swing and the operating point of the schematic's run, gives 23.4 nA.

The centre pair's degeneration is two devices in series, and its midpoint
does worse. Equal currents through the two halves put the midpoint below the
average of its ends by n d^2 / (2 V0) for a swing of d on each end, so the
midpoint moves at 2f by n D^2 / (4 V0), 7.62 mV for D = 87.0 mV and
V0 = 0.304 V. The model gives 7.21 mV, which pulls the gates of both halves,
and the stack injects 43.9 nA in all. With pair B's device counted as a
second A, 90.8 nA goes into VC at 20 MHz.

VC is the top of two low-threshold diodes carrying 2 uA, loaded by the gates
of the four degeneration devices. An .ac run of the cell with a current into
VC gives the impedance and Gm's sensitivity to VC (Gm at 1 kHz with VC forced
10 mV either side of its operating point). A Gm that moves by eps cos(2wt)
turns a sine into a third harmonic of eps/2, so the HD3 that the measured
ripple alone gives is half of the sensitivity times the ripple.

.. list-table:: VC ripple budget, tt, CODE 8, 0.5 Vpp, 10 MHz
   :header-rows: 1

   * - netlist
     - Z_VC(20 MHz), kOhm
     - ripple from I times Z, mV
     - ripple in the run, mV
     - dlnGm/dVC, 1/V
     - HD3 from the ripple, dB
     - HD3 in the run, dB
     - HD3 with VC held, dB
   * - extracted
     - 36.5 at -69 degrees
     - 3.31
     - 2.39
     - 2.86
     - -49.3
     - -47.4
     - -52.4
   * - schematic
     - 44.4 at -65 degrees
     - 4.03
     - 3.00
     - 2.90
     - -47.2
     - -46.2
     - -58.4

The product of current and impedance overestimates the ripple by about a
third, because Z_VC is far from resistive at 20 MHz (-65 degrees on the
schematic, -69 on the extracted cell) and the injections are not all in
phase. The ripple alone accounts for the schematic's HD3 within 1 dB. On the extracted cell it and the rest
(-52.4 dB with VC held) give -47.6 dB if they add in quadrature, against
-47.4 dB in the run.

Intermodulation
---------------

For a static cubic, IM3 at two tones of amplitude A is HD3 at A plus 9.5 dB.
The ripple of VC breaks that. With two tones, the square of the source swing
has terms at 2f1, 2f2, f1 + f2 and f2 - f1, and the product at 2f1 - f2 comes
from the ripple at 2f1 times the tone at f2 and from the ripple at f2 - f1
times the tone at f1. The static cubic weighs the second term twice as much
as the first, which gives the 9.5 dB, but the gate charge at 100 kHz draws
almost no current, so only the first term is left and IM3 falls to about
HD3 at the tone amplitude.

At the other four corners ``make characterise`` gives IM3 of -55.1 dB
(ss_cold) to -63.9 dB (ff_hot) on the extracted cell, so IM3 holds the THD
row's bound of -50 dB everywhere while THD does not.

.. list-table:: Tones at 10 and 10.1 MHz, 0.25 Vpp each, MIM load, dB
   :header-rows: 1

   * - netlist
     - IM3
     - HD3 at 0.25 Vpp
     - HD3 + 9.5 dB
   * - extracted
     - -61.9
     - -61.8
     - -52.3
   * - schematic
     - -62.6
     - -63.6
     - -54.1

Shorter degeneration devices
----------------------------

Halving both W and L of the degeneration devices keeps their W/L and cuts
their gate area by four. In a copy of the schematic (the study writes it from
designs/gm_cell.sizes with degen_a and degen_c changed):

.. list-table:: Schematic, tt, CODE 8, 0.5 Vpp
   :header-rows: 1

   * - case
     - Gm(0), uA/V
     - range, Vpp
     - static HD3, dB
     - 10 MHz HD3, dB
     - 10 MHz THD, dB
     - VC at 2f, mV
   * - schematic as sized
     - 73.3
     - 0.784
     - -69.5
     - -46.2
     - -46.1
     - 2.999
   * - degeneration at half W and half L
     - 67.8
     - 0.978
     - -52.4
     - -52.7
     - -52.0
     - 1.34

The ripple falls by 2.2 times, not four. VC's impedance at 20 MHz is mostly
the gate capacitance of these devices, so it probably rises as their area
falls, which this study did not measure. The 10 MHz HD3 gains 6.5 dB. The short devices are no longer
long-channel, so their conductance and its curvature move, and the static
curve loses the null of the shift. A resized cell must be balanced again.

Over the corners
----------------

The CI run of commit 7e52d1f (thd bench, extracted cell, 0.5 Vpp) gives THD
and the VC ripple at each corner and code. THD follows the ripple. It is worst
at the cold corners and at CODE 0, where the VC branch carries half its CODE 8
current, which raises the impedance of its diodes.

.. list-table:: 0.5 Vpp, 10 MHz, extracted
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - THD at CODE 8, dB
     - -47.3
     - -43.1
     - -51.3
     - -41.4
     - -50.6
   * - VC at 2f, CODE 8, mV
     - 2.39
     - 3.25
     - 1.71
     - 3.65
     - 1.83
   * - THD at CODE 0, dB
     - -42.4
     - -37.6
     - -44.4
     - -36.8
     - -44.6
   * - VC at 2f, CODE 0, mV
     - 3.57
     - 5.25
     - 2.28
     - 5.87
     - 2.56
   * - THD at CODE 15, dB
     - -50.3
     - -47.6
     - -58.3
     - -44.4
     - -52.7
   * - VC at 2f, CODE 15, mV
     - 1.86
     - 2.37
     - 1.44
     - 2.73
     - 1.49

What the sizer targets
----------------------

The dc range does not predict the distortion at 10 MHz, so the sizer must
target the thd bench's figure at 10 MHz, at CODE 0, 8 and 15 and at the cold
corners, where it is worst. Its model needs the VC ripple term: the gate
charge that the degeneration devices pump at 2f (each device's Cgg, n^2 Vd^2
/ V0, and the midpoint of the centre pair's series stack), times VC's
impedance at 2f, times Gm's sensitivity to VC. The knobs, in the order of
what they buy here, are VC's impedance at 2f (a bypass capacitor, a larger
VC current, or a follower), the degeneration gate area, and a single centre
device in place of the series pair. A bypass capacitor on VC must be charged
at wake-up through the 2 uA VC branch (about 1.2 us for 2 pF to 1.24 V), so
it has to be weighed against the wake-up limit or given its own start-up
path. With VC quiet, the extracted cell's source-net wiring and VBN are the
next terms, worth 3.4 and 1.2 dB.
