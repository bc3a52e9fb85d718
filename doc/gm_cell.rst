gm_core and gm_cell
===================

gm_core sums three source-degenerated differential pairs of nfet_01v8. Pairs A
and B carry 12 uA per input device at CODE 8, and the centre pair C carries
6 uA. Every input device is four units of 10/1 um (5/1 um for pair C) in a
common-centroid quad with dummies at the row ends. M2A and M1B sit in the
isolated p-well PW_SHIFT, and M1A, M2B, M1C and M2C in PW_REF, each well in its
own deep n-well. gm_cell is gm_core with a 1.2 pF cap_mim_m3_1 load on each
output.

The sizes are set by hand in designs/gm_cell.sizes. The sizer of use case 1
will replace them.

Bias
----

IREF (5 uA) feeds eight diode units. The DAC mirrors them with 8 fixed units
and bits of 1, 2, 4 and 8 units into a PMOS diode, so the DAC current is
IREF (8 + CODE) / 8. PMOS units mirror it into the VBN diode (6 uA), the VC
diode (2 uA) and the shift generator (2 uA). Every tail, the replica sink and
the CMFB tails are whole numbers of one 10/2 um unit on VBN. Mirror ratios are
always made of identical units, because the kit's continuous model bins on the
total width, and two widths of one mirror would fall into different bins.

PW_REF is held at the source of a replica of the centre pair (MIR), so the
reference devices see no body bias at Vid = 0. PW_SHIFT sits above it by the
drop of the shift generator's 2 uA across a 0.42/4 um device with its gate on
EN, about 0.12 V at tt. The shift this gives is only about 20 mV, which agrees
with the plan's finding that body bias cannot shift a degenerated pair far.

Degeneration
------------

A triode device joins the two sources of each pair (1.2/4 um for A and B, two
of them in series for C). Their gates are held at VC, the top of a stack of
two low-threshold 0.84/4 um diodes that carries 2 uA from the DAC and stands
on PW_REF. The degeneration devices therefore see a nearly constant gate-source
voltage of 0.86 to 0.90 V and run at 0.20 to 0.34 V of overdrive over the
corners, close to the bias at which their triode conductance hardly moves with
temperature. With a regular-threshold VC diode (and 0.84/4 um degeneration
devices), the dc bench on the schematic gave Gm of 56.9 to 89.7 uA/V over the
five corners at CODE 8, a spread wider than the 60 to 90 uA/V window. The
low-threshold diode brings it to 65 to 80 uA/V. The price is that gm R is no longer constant over the codes:
Gm falls to about 0.57 of its CODE 8 value at CODE 0, and the degeneration
devices then run so close to threshold that the linear range collapses (see
the figures below). Use case 1 must size for CODE 0.

CMFB and power-down
-------------------

The CMFB is a differential difference pair: OUTP against VCM and OUTN against
VCM, each pair on one VBN tail unit. The VCM-side drains meet in a PMOS diode,
CMY, whose five-fold copies are the PMOS loads (2.5/2 um units, L of 2 um).
The loads and the tails both follow the DAC, so the two sides stay balanced at
every code.

With EN low, IREF is steered into a diode-connected dummy, the DAC's diode gate
is pulled to VSS and disconnected from IREF, VBN, VC and both well biases are
pulled to VSS, and PBIAS, CMX and CMY are pulled to VDD. When EN rises, a PMOS
pair feeds VBN until a 8/8 um MOS capacitor, charged through a 0.42/8 um PMOS,
turns it off. The wake bench that times this comes with use case 1's benches.

Figures
-------

Each figure below is from one run of ``signoff run signoff/gm_cell.toml`` by
``.ci/run`` on a clean clone of commit 6424f1a, on the extracted gm_cell
(parasitics rc), at CODE 8 and the corner's own supply, except the supply
current, which is held at 1.8 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gm_center_uS (60 to 90)
     - 73.2
     - 77.0
     - 65.4
     - 79.8
     - 69.3
   * - range_vpp (at least 0.5)
     - 0.788
     - 0.735
     - 0.871
     - 0.780
     - 0.845
   * - idd_uA at 1.8 V (at most 180)
     - 105.6
     - 101.8
     - 107.0
     - 103.3
     - 108.3
   * - vout_cm_V (0.85 to 0.95)
     - 0.898
     - 0.897
     - 0.897
     - 0.899
     - 0.898
   * - rout_kohm
     - 1091
     - 984
     - 960
     - 1122
     - 1163
   * - tail_dI_pct
     - 2.66
     - 4.52
     - 2.41
     - 3.25
     - 1.99
   * - viref_pd_V
     - 0.670
     - 1.481
     - 0.686
     - 0.686
     - 0.608
   * - range_vpp at CODE 0
     - 0.218
     - 0.219
     - 0.795
     - 0.150
     - 0.212

Over the 40 mismatch samples at tt, vout_cm_V lies between 0.893 and 0.906 V.
The integrator's DC gain, Gm times rout, is about 80 at tt. Two CI runs of the
same layout gave ranges up to 1 % apart (3 % at CODE 0); the cause is not found
yet. At ss_cold,
``signoff sim signoff/gm_cell.toml dc --corner ss_cold --samples 0 --at
code=0,8,15`` gives tail_dI_pct of 3.01, 4.52 and 7.25 % at CODE 0, 8 and 15.

Bench
-----

The dc bench (benches/dc.sp, written by laura/bench.tcl) ramps Vid from -0.6 V
to +0.6 V in a transient of 1.2 ms, 2 mV per output point, with the outputs
held at 0.9 V. The ramp stands in for a dc sweep because the sign-off runs
ngspice in its HSPICE compatibility mode, in which a dc sweep solves every
point from a cold start. On the extracted cell that took 60 to 330 s a run,
and the ramp takes about 5 s. On the schematic at tt both give Gm of
73.26 uA/V and a range of 0.785 Vpp. The tail currents are read from copies of
the tails, driven by the cell's own VBN and source voltages, because the
extracted netlist renames the cell's devices.
