Bottom dummy tail
=================

The bottom dummy pair of each folder (MI0 and MR0, with their tail MT0 in the folder cell)
supplies the folding offset current, because it is always steered to the node that carries one
or two tails (gerfold architecture, section Folder). MT0 is mirrored from NBIAS like every tail,
but its drain S0 sits one VGS of MI0 below VIN, about 0.2 V at the first crossing at slice_pos 0,
and rises with VIN. With a plain mirror the offset current therefore grows from a1 to a4, by 1.7
to 3.5 % over the five corners and both slice positions.

A dummy tail 1 % wider (plain mirror, tt) moves a1 to a4 by +0.94, -0.94, +0.93 and -0.91 mV.
One per cent of offset current is worth about 0.93 mV on each crossing, alternating in sign from
fold to fold, so the 2.9 % drift at tt is worth about 2.7 mV between folds 1 and 4. A trim of MT0
moves a1 and a4 in opposite directions (Design review of the fold slice plan, finding 15), and
the offset current has to hold to about 0.3 % over the sweep instead.

Schemes tried
-------------

Every replica scheme is a flipped-voltage follower. A PMOS source MPZ feeds node Z, MRI (gate on
VIN) runs from Z to node Y, and MRT runs from Y to VSS with its gate on Z. The loop sets MRT's
gate so that it carries MPZ's current while Y follows VIN one VGS down, as S0 does. MT0 of both
folders takes its gate from Z and copies MRT at nearly the same drain voltage. MRT is one tail
finger (nfet_01v8, W 4.83 um, L 6.63 um) against the five of MT0, MRI has the W/L of MI0 over 5
(nfet_01v8_lvt, two fingers of 5.796 um, L 0.82 um), and MPZ is a pfet_01v8 of W 11.36 um and
L 3.53 um. These add 81.6 um2 of drawn gate area and one 2 uA branch that scales with the bias.

- Scheme 0 is the plain mirror as emitted.
- Scheme 1 puts MPZ's gate on PBIAS, the bleed's PMOS diode fed through MNSINK. Its current then
  carries the PMOS-to-NMOS ratio error of finding 14 of the plan review, 0.9 to 2.1 % below
  the tails' reference at a1 over the corners.
- Scheme 2 takes the tails' NBIAS from a one-finger diode MNREF fed by MPN, a pfet of MPZ's size
  on the same gate, which stood in for the tracking bias cell as proposed then. MPZ is MPN's twin
  at nearly the same drain voltage. A plain mirror on this reference moved no error by more than
  0.04 mV, so the reference alone changes nothing.
- Scheme 3 adds a source follower to scheme 2 that drives the MRT and MT0 gates one VGS below Z,
  so that MRI stays saturated to the top of the sweep (123.2 um2, two branches).

Schemes 1 and 2 were also run with MT0 trimmed from W 24.15 um, by +1.24 % and -0.21 %.

How the figures were made
-------------------------

Every figure is an ngspice 45 dc sweep of VIN with the crossing bench on the schematic netlist,
both as emitted into build/ at commit 955a714, with each scheme edited into a copy of the
netlist. The decks take the model section and corner temperature the way ``gerfold decompose``
builds its own, with slice_pos and the same start-up file, and each run used one thread. A 0 V
source in series with MT0's drain in each folder gives the dummy current at every crossing.

That netlist has no tracking bias. We emulated it by scaling the bench's IBIAS source at each
corner by R_unit(tt) / R_unit(corner), with R_unit the 0.69 um by 4.11 um res_high_po unit (head
and body) at the corner's temperature from the build's resistor table. The ratio is 0.903 at
ss_cold, 0.869 at ss_hot, 1.162 at ff_cold and 1.119 at ff_hot, and every tail and bleed scales
with it. Extraction, mismatch, the replica's loop and settling, transients, the sf and fs
corners, the 1.425 V supply and the tracking bias cell itself were not run.

Results
-------

Errors are in mV over the five corners and both slice positions. The drift is the largest change
of folder A's dummy current from a1 to a4, and the supply the largest over the sweep (ff_cold).

.. list-table::
   :header-rows: 1

   * - scheme
     - a1, i1, b1
     - a2
     - a3
     - a4
     - drift (%)
     - supply (uA)
   * - 0, plain mirror
     - -2.06 to -1.12
     - +0.44 to +0.53
     - -0.61 to -0.50
     - -1.59 to -0.31
     - +3.45
     - 127.1
   * - 1, replica on PBIAS
     - -1.64 to -0.73
     - +0.57 to +1.52
     - -2.00 to -1.32
     - -0.74 to +1.25
     - +0.79
     - 128.9
   * - 1, MT0 W 24.45 um
     - -0.58 to +0.66
     - -0.83 to +0.46
     - -0.95 to +0.05
     - -2.03 to +0.22
     - +0.79
     - 129.2
   * - 2, replica on twin PMOS
     - -0.43 to +0.65
     - -0.63 to +0.17
     - -0.53 to -0.03
     - -1.61 to -0.32
     - +0.78
     - 129.3
   * - 2, MT0 W 24.10 um
     - -0.66 to +0.47
     - -0.44 to +0.40
     - -0.76 to -0.21
     - -1.39 to -0.14
     - +0.78
     - 129.3
   * - 3, as 2 with Z lifted
     - -1.28 to -0.60
     - +0.53 to +1.15
     - -1.70 to -1.12
     - -0.44 to +1.33
     - +0.10
     - 131.1

Scheme 2 untrimmed holds fold 1 inside its 1.0 mV limit and keeps a2 and a3 inside 0.63 mV.
The trim of scheme 1 meets fold 1 too, but only by correcting a ratio that moves with temperature,
and it drives a4 to -2.03 mV. Scheme 3 holds the current within 0.10 %, but MPZ keeps only 0.20 V
of VSD against 0.80 V on its twin, so the dummy comes out 1.3 % low. The a4 figures at the hot
corners are the top-end residual (Top end of the folders), which no scheme touches.

.. list-table::
   :header-rows: 1

   * - corner, slice_pos
     - a1 / i1 / b1, plain
     - a1 / i1 / b1, scheme 2
     - a2 / a3 / a4, scheme 2
     - drift (%), plain / scheme 2
   * - tt, 0
     - -1.84 / -1.74 / -1.61
     - +0.44 / +0.40 / +0.33
     - -0.46 / -0.19 / -0.60
     - +2.87 / +0.16
   * - tt, 6
     - -1.21 / -1.21 / -1.18
     - -0.06 / -0.09 / -0.13
     - -0.01 / -0.47 / -0.56
     - +2.05 / +0.67
   * - ss_cold, 0
     - -2.05 / -1.91 / -1.74
     - +0.65 / +0.62 / +0.54
     - -0.63 / -0.03 / -0.38
     - +3.45 / +0.01
   * - ss_cold, 6
     - -1.24 / -1.24 / -1.20
     - +0.12 / +0.09 / +0.05
     - -0.16 / -0.40 / -0.32
     - +2.31 / +0.54
   * - ss_hot, 0
     - -2.06 / -1.95 / -1.82
     - +0.27 / +0.22 / +0.16
     - -0.42 / -0.35 / -1.53
     - +2.60 / +0.26
   * - ss_hot, 6
     - -1.35 / -1.36 / -1.32
     - -0.25 / -0.29 / -0.32
     - +0.07 / -0.53 / -1.47
     - +1.85 / +0.72
   * - ff_cold, 0
     - -1.72 / -1.64 / -1.52
     - +0.47 / +0.44 / +0.37
     - -0.46 / -0.15 / -0.38
     - +2.91 / +0.14
   * - ff_cold, 6
     - -1.15 / -1.16 / -1.12
     - -0.02 / -0.05 / -0.09
     - -0.02 / -0.44 / -0.34
     - +2.11 / +0.66
   * - ff_hot, 0
     - -1.84 / -1.77 / -1.65
     - +0.12 / +0.08 / +0.02
     - -0.28 / -0.42 / -1.61
     - +2.30 / +0.35
   * - ff_hot, 6
     - -1.27 / -1.28 / -1.24
     - -0.36 / -0.40 / -0.43
     - +0.17 / -0.52 / -1.55
     - +1.70 / +0.78

At ss_cold, slice_pos 0 and a1, MT0 keeps 68 mV over VDSAT in both schemes. The limit of scheme
2 is at the top. MRI leaves saturation near VIN = 1.2 V at tt, and above that MT0 sees up to
0.30 V more drain voltage than MRT, which is the larger drift at slice_pos 6.

The review of the replica
-------------------------

The replica was reviewed before the design closure (Design review of the slice plan, section
Before the design closure, findings 30 and 31), on a deck of folder A alone with ideal sources.
The sigma figures below are the reviewer's hand estimates from Pelgrom terms and simulated gm/ID.

Finding 30 concerns mismatch. The replica gives the offset current a reference path of its own,
MPZ and MRT, apart from the PMOS and the tail finger that set the active tails. The two PMOS come
to about 1.15 % each and the two NMOS fingers to about 0.74 % each, 1.9 % sigma on the offset
current. At 0.79 to 0.85 mV per 1 % that adds about 1.6 mV sigma to every crossing. One Z drives
both dummy tails, so I takes the whole term, and sigma_i1, a met row at 1.18 to 1.34 mV
predicted, would rise to about 2.0 mV. Holding the term to 0.3 mV would take about 4,300 um2
against the 1,279 um2 left in the area row.

Finding 31 concerns the target. The current that balances each crossing (I2 + I4 - I3 at the
first) moves by 0.5 to 0.9 % between the first and the fourth crossing. A constant offset current
sits up to 0.88 % above the need at the first two crossings at slice_pos 0, which takes a2 to
-0.47 to -0.72 mV, and scheme 2 shows the same at -0.63 mV. The replica also stops holding above
VIN of about 1.1 V, where MRI keeps 2 to 39 mV of VDS at a4. The review asks for the target to be
the balancing current within 0.3 % at each crossing, predicted by the sizer.

Status
------

The replica is not built. The slice now has the tracking bias cell, whose amplifier drives
NBIAS. A tail finger MNS on NBIAS feeds a PMOS diode MPD, which MP copies onto a res_high_po
string from X, held at REFLO, down to REFBOT. The bleed's PBIAS is a second copy outside the loop, MNSINK into
MPREF. Building scheme 2 on this cell needs the following.

- MPZ as a twin of MP and MPD, on their gate and drawn beside them.
- MT0's gate taken off NBIAS as a new folder port. The folder's layout shares one gate strap
  among all its tails today.
- The replica's devices counted in the sigma budget as a term common to A, B and I, and held
  inside the area row. MPZ and MRT remain a path apart from MPD and MNS.
- MRT as one finger of the tail the sizer chooses, since the sizes above are those of 955a714.
- A check of the replica's own loop and of its settling after a VIN step.

Until then error_a1, error_i1 and error_b1 stay open under gerfold:dummy_tail.

Steered tails
-------------

The drain of each steered pair's tail also follows VIN, and DIBL moves its current away from the
active tail's by about 0.5 % between slice positions (Design review of the fold slice plan,
finding 6). The study shows it as fold 1 at slice_pos 0 sitting about 0.5 mV above slice_pos 6
at every corner. A cascode needs its own saturation voltage, and the bottom tails keep only about
0.09 V over VDSAT at slice_pos 0, the sizer's best tail headroom at the sizing of f9bcc12, so no cascode
fits at the bottom folds. Matching the drain voltages needs the same kind of replica as the
dummy's and carries the same separate-path mismatch.

The sizer predicts the term instead. The budget splits each crossing's systematic error into the
steered pairs' residual, the steered tails' DIBL and the dummy's tail (zc_residual_mv,
zc_dibl_mv and zc_dummy_mv), and ``gerfold check`` holds each crossing's error to ngspice within
a quarter of its limit. The fix stays open under gerfold:steered_tails.
