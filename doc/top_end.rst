Top end of the folders
======================

Each folder has four pairs on taps one fold (200 mV) apart. At the crossing of an inner pair the
residual currents of its two neighbours cancel, because the pair below leaks onto one output and
the pair above onto the other. The first and the fourth pair have a neighbour on one side only.
At the bottom the dummy pair one fold below supplies the missing neighbour. At the top the same
dummy would need a reference 200 mV above the top tap, which is 1.66 V at slice_pos 6, above
VDD, and no top correction is built (gerfold architecture, section Folder; Design review of the
fold slice plan, finding 5). The crossings a4, i4 and b4 then miss their limit of -1.0 to 1.0 mV
at the hot corners, by about 0.6 mV.

This note works out the end term, records four attempts at a top correction on the schematic
netlist, and recommends one of them for the slice.

The end residual
----------------

At the crossing of pair 4 (VIN at its tap) pairs 0 to 3 are steered to their VIN side. Pair 3,
one fold below, still passes a fraction eps of its tail through its reference device, which
drains onto the other output. That moves eps I from one node to the other, a differential
current of 2 eps I, and pair 4 must take it up with a differential input of 2 eps I / gm, where
gm = g I / 2 is the transconductance of one device at the crossing. The crossing therefore moves
down by 4 eps / g. Both folders move the same way, so the interpolated crossing i4 follows a4
and b4, and loses about 0.1 mV more through the ring at the hot corners.

In weak inversion eps = 1 / (1 + exp(200 mV / n kT/q)) and g = 1 / (n kT/q), so the end term is
about 4 n kT/q exp(-200 mV / n kT/q). With n near 1.3 this is 1.1 mV at 85 C, 0.35 mV at 27 C
and 0.18 mV at 0 C. Weak inversion is the smallest this term can be: more overdrive lets the
weak device of a pair conduct more at 200 mV, not less. The pairs of the slice sit close to
weak inversion already. We took 1/g from the skewed top pair (attempt 3, where a width ratio r
moves the crossing by ln r / g) and eps from the baseline error:

.. list-table::
   :header-rows: 1

   * - corner
     - 1/g of pair 4 (mV)
     - a4 at slice_pos 0 (mV)
     - eps from 4 eps / g
   * - tt
     - 46.5
     - -0.58
     - 0.31 %
   * - ss_cold
     - 46.7
     - -0.32
     - 0.17 %
   * - ss_hot
     - 53.2
     - -1.52
     - 0.71 %
   * - ff_cold
     - 46.3
     - -0.35
     - 0.19 %
   * - ff_hot
     - 53.9
     - -1.59
     - 0.74 %

Two of the attempts below copy the residual itself (a dummy on a reference near 200 mV above,
and a replica of pair 3), and both bring a4, i4 and b4 to within 0.2 mV at every corner. The top
errors are therefore almost all end term. This has two consequences for any correction:

- The term grows 4.7 times from 0 C to 85 C. A correction that scales only with 1/g (a fixed
  offset of pair 4, or a dummy that is half switched at the crossing) can at best centre the
  spread, which leaves about 0.6 mV at both ends. Only a device that sees a gate difference near
  200 mV in weak inversion copies the exponential.
- Pairs 1 to 4 must keep equal tails. Writing the tail count at each of the four crossings with
  weights w1 to w4 gives four equations whose only solution is w1 = w2 = w3 = w4, so a stronger
  tail on the end pair alone breaks every other crossing.

How the figures were made
-------------------------

Every variant is the emitted schematic netlist with kit devices added or resized. The netlist
and the crossing bench are those emitted into build/ at commit 955a714 (netlist sha256
c24fd8bf595b..., bench sha256 fcee87b8feef...), and the bench is unchanged except for its IBIAS
line. The working tree has since gained an uncommitted bias cell, which these figures do not
include. A Python script builds each deck from the model section and corner temperature that ``gerfold decompose``
writes (``decompose.load_corners`` and ``decompose.model_lines`` on the limits file of the slice),
adds slice_pos, the variant netlist and the bench, and runs ngspice with the same start-up file,
one thread a run and three runs at a time. The bench's own measures give the crossings, slopes
and supply current. Extra measures give the drain-source voltage of the pair-4 devices at the a4
and b4 crossings and, where a variant has them, of the added devices.

The slice will get a tracking bias that holds I x R_L over the corners. It is not in the emitted
netlist, whose tails mirror IBIAS directly, so we emulated it by scaling the bench's IBIAS
source by R_unit(tt) / R_unit(corner), with R_unit the res_high_po unit of the slice
(0.69 um by 4.11 um) from the resistor table of the build. Every tail and bleed then scales by
the same ratio.

.. list-table::
   :header-rows: 1

   * - corner
     - R_unit(tt) / R_unit(corner)
     - IBIAS (uA)
   * - tt
     - 1.000
     - 2.000
   * - ss_cold
     - 0.903
     - 1.807
   * - ss_hot
     - 0.869
     - 1.739
   * - ff_cold
     - 1.162
     - 2.325
   * - ff_hot
     - 1.119
     - 2.238

The decks, the variant netlists and the scripts of this study were kept in a run folder
outside the project and are not committed. Each variant is the emitted netlist with the device
changes named in its table, run with the crossing bench under the corner headers of
``gerfold decompose``, and the whole set reruns in about 50 s on three cores. Added area is the drawn gate area
(W x L) of the added or resized devices, not layout area. Crossing errors are in mV.

The baseline, the emitted netlist, meets a4, i4 and b4 at 6 of the 10 corner and position pairs
(every cold corner and tt). The a1 row misses for a different reason, the bottom dummy's tail
(gerfold architecture, section Folder), and is listed only as a guard.

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.84
     - +0.50
     - -0.55
     - -0.58
     - -0.63
     - -0.57
     - 374 / 351
     - 109.7
   * - tt
     - 6
     - -1.21
     - +0.48
     - -0.52
     - -0.56
     - -0.62
     - -0.55
     - 240 / 217
     - 110.1
   * - ss_hot
     - 0
     - -2.06
     - +0.49
     - -0.61
     - -1.51
     - -1.62
     - -1.51
     - 349 / 327
     - 96.1
   * - ss_hot
     - 6
     - -1.35
     - +0.47
     - -0.57
     - -1.46
     - -1.58
     - -1.46
     - 216 / 194
     - 96.4
   * - ff_hot
     - 0
     - -1.84
     - +0.45
     - -0.58
     - -1.59
     - -1.70
     - -1.58
     - 327 / 304
     - 122.1
   * - ff_hot
     - 6
     - -1.27
     - +0.44
     - -0.54
     - -1.54
     - -1.67
     - -1.54
     - 194 / 172
     - 122.5


Attempt 1: weighted top dummy
-----------------------------

A dummy pair per folder is placed above pair 4: its VIN device drains onto the output that lacks
the residual (OUTA_N and OUTB_N), and its reference device drains onto VDD, so that its steady
current does not enter the tail count. Draining only one device onto an output cancels half the
residual per unit of weight (Design review of the fold slice plan, finding 4), so the weights come
out near 2 times the residual ratio. The tails are nfet_01v8 devices at L 6.63 um mirrored from
IBIAS, and the pair devices are scaled with the weight so that the current density stays that of
the folder pairs.

On REFHI (187.5 mV above the top tap of A, 162.5 mV above that of B), the lvt dummy at weight 1
corrected a4 by 0.87 mV at ss_hot, slice_pos 0, but only 0.77 mV at slice_pos 6, where its VIN
device has 50 to 72 mV of drain-source voltage at the hot corners and the source sits close to
the output node (the backward conduction of finding 5). The same pair in nfet_01v8 keeps
185 mV there and corrects more per unit of weight. With weights 1.17 (A) and 0.64 (B) it gives
the best figure of the study:

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - dummy VDS (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.84
     - +0.50
     - -0.55
     - +0.05
     - +0.09
     - +0.14
     - 372 / 350
     - 356 / 355
     - 127.9
   * - tt
     - 6
     - -1.21
     - +0.48
     - -0.52
     - +0.04
     - +0.07
     - +0.12
     - 239 / 216
     - 225 / 224
     - 128.4
   * - ss_hot
     - 0
     - -2.06
     - +0.49
     - -0.62
     - -0.02
     - -0.03
     - -0.03
     - 346 / 323
     - 325 / 324
     - 112.0
   * - ss_hot
     - 6
     - -1.35
     - +0.47
     - -0.58
     - -0.04
     - -0.06
     - -0.04
     - 213 / 191
     - 195 / 194
     - 112.4
   * - ff_hot
     - 0
     - -1.84
     - +0.45
     - -0.59
     - -0.03
     - -0.04
     - -0.04
     - 324 / 301
     - 315 / 314
     - 142.4
   * - ff_hot
     - 6
     - -1.27
     - +0.44
     - -0.55
     - -0.05
     - -0.09
     - -0.06
     - 191 / 169
     - 185 / 184
     - 142.8


It holds at the cold corners too (worst b4 +0.14 mV at ff_cold) and at the 1.425 V stress
supply. It cannot be built, though. The bench shifts REFHI with slice_pos, so at slice_pos 6
the dummy's gate is at 1.65 V, which is the converter tap 31.5 + 6 and lies above VDD. In the
converter the upper folders have no such reference. The figure says what a reference 200 mV
above the top tap would give, and it holds only for slice_pos 0.

The highest ladder node that stays at or below VDD at slice_pos 6 is the half tap above T25
(T25_H, 1.50 V there, the converter's REFHI), 37.5 mV above the top tap of A and 12.5 mV above
that of B. A dummy there is half switched at the crossing. Its current does not follow the
exponential and acts as a fixed offset that scales with 1/g. With weights 0.0535 (A) and 0.035
(B), fitted to the worst error over all ten runs from a run at weight 0.05, it gives:

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - dummy VDS (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.84
     - +0.50
     - -0.55
     - +0.30
     - +0.29
     - +0.27
     - 372 / 349
     - 346 / 338
     - 110.4
   * - tt
     - 6
     - -1.21
     - +0.48
     - -0.53
     - +0.31
     - +0.29
     - +0.28
     - 238 / 215
     - 211 / 204
     - 110.8
   * - ss_hot
     - 0
     - -2.06
     - +0.49
     - -0.62
     - -0.48
     - -0.59
     - -0.60
     - 347 / 325
     - 318 / 309
     - 96.6
   * - ss_hot
     - 6
     - -1.35
     - +0.47
     - -0.58
     - -0.45
     - -0.57
     - -0.57
     - 214 / 192
     - 184 / 175
     - 97.0
   * - ff_hot
     - 0
     - -1.84
     - +0.45
     - -0.59
     - -0.37
     - -0.47
     - -0.47
     - 325 / 302
     - 298 / 290
     - 123.0
   * - ff_hot
     - 6
     - -1.27
     - +0.44
     - -0.56
     - -0.35
     - -0.46
     - -0.44
     - 192 / 169
     - 165 / 156
     - 123.4


All ten runs pass with a worst error of -0.60 mV (b4, ss_hot) against +0.51 mV at ff_cold. It
adds 0.9 uA, 23 um2 of gate area and a ladder port, and its tails are 0.85 um and 1.29 um wide,
so their mismatch (a few percent of a 1 mV correction) adds a little to the sigma rows.

Attempt 2: stronger switching of the end pairs
----------------------------------------------

Three changes were run at tt, ss_hot and ff_hot:

- pair 4 tails 1.25 times wider. The tail count no longer balances, and a1 to a3 move by 25 to
  33 mV while a4 improves only to -1.26 mV. This confirms the equal-tail condition above.
- pairs 3 and 4 at a quarter of the width (more overdrive). eps grows, and a4 goes to -2.97 mV.
- pairs 3 and 4, or every pair, at twice the width (deeper weak inversion). a4 improves to
  -1.25 and -1.32 mV at ff_hot, near the weak-inversion floor of about 1.1 mV, and a3 moves to
  -0.86 mV when only two pairs change.

Every pair at twice the width, at 951 um2 of added gate area:

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.50
     - +0.47
     - -0.51
     - -0.45
     - -0.50
     - -0.45
     - 350 / 327
     - 109.8
   * - tt
     - 6
     - -1.10
     - +0.46
     - -0.49
     - -0.44
     - -0.49
     - -0.44
     - 216 / 194
     - 110.2
   * - ss_hot
     - 0
     - -1.66
     - +0.47
     - -0.57
     - -1.27
     - -1.36
     - -1.26
     - 322 / 300
     - 96.1
   * - ss_hot
     - 6
     - -1.23
     - +0.46
     - -0.54
     - -1.23
     - -1.33
     - -1.22
     - 189 / 167
     - 96.5
   * - ff_hot
     - 0
     - -1.51
     - +0.43
     - -0.54
     - -1.32
     - -1.42
     - -1.31
     - 299 / 277
     - 122.2
   * - ff_hot
     - 6
     - -1.16
     - +0.42
     - -0.50
     - -1.28
     - -1.41
     - -1.27
     - 167 / 145
     - 122.6


Stronger switching cannot reach the limit: the floor of the end term at 85 C is already above
1 mV before the other systematic terms.

Attempt 3: skewed top pair
--------------------------

The reference device of pair 4 (XMR4 in the folder cell, gate on R4) is drawn wider than its
VIN device. This moves the crossing up by ln(W_R / W_I) / g, which scales with 1/g of the pair
like the end term, but not with eps. A run at 5 % and one at 2 % gave the slope of the
correction, and the fit over all ten runs put the best ratio at 2.04 %. On the drawing grid the
nearest width is 12 fingers of 4.925 um, W = 59.10 um against 57.96 um (1.97 %):

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.84
     - +0.50
     - -0.57
     - +0.36
     - +0.31
     - +0.37
     - 373 / 350
     - 109.7
   * - tt
     - 6
     - -1.21
     - +0.49
     - -0.54
     - +0.38
     - +0.32
     - +0.38
     - 239 / 217
     - 110.1
   * - ss_hot
     - 0
     - -2.06
     - +0.49
     - -0.66
     - -0.48
     - -0.58
     - -0.47
     - 348 / 326
     - 96.1
   * - ss_hot
     - 6
     - -1.36
     - +0.48
     - -0.62
     - -0.45
     - -0.56
     - -0.44
     - 215 / 193
     - 96.4
   * - ff_hot
     - 0
     - -1.84
     - +0.46
     - -0.63
     - -0.57
     - -0.67
     - -0.56
     - 326 / 304
     - 122.1
   * - ff_hot
     - 6
     - -1.28
     - +0.44
     - -0.59
     - -0.53
     - -0.66
     - -0.53
     - 193 / 171
     - 122.5


All ten runs pass. The worst figures are +0.60 mV (a4, b4 at ss_cold) and -0.67 mV (i4 at
ff_hot, slice_pos 0). a3 moves by at most 0.05 mV (to -0.66 mV at ss_hot), a1 and a2 by 3 uV,
and the slopes, the pair's drain-source voltage and the supply current do not change. The change
costs 1.9 um2 of gate area and no current.

Attempt 4: steered residual replica
-----------------------------------

This copies the residual where it arises. Per folder, a replica of pair 3 at the top crossing has
its strong device on the top tap (T24, T25) with its drain on VDD and its weak device on the tap
one fold below (T16, T17). The weak device's current, eps times the replica tail at the same
source voltage as pair 3, is steered by a small pair (VIN against T20 or T21, halfway between
the last two crossings) onto OUTA_N or OUTB_N above the third crossing and onto VDD below it.
The replica and steering devices are lvt at L 0.82 um, the steering pair 4.83 um wide and the
replica at the folder's current density. The replica tail is an nfet_01v8 at L 6.63 um mirrored
from IBIAS like the folder tails.

At weight 2 the correction follows the end term over temperature but is a third short (worst
-0.62 mV at ff_hot), because the weak device has only 59 to 96 mV of drain-source voltage below
the steering pair, and a steering pair 100 mV from its switching point should pass only about
92 % in weak inversion at 85 C (an estimate, not measured). At weight 3:

.. list-table::
   :header-rows: 1

   * - corner
     - slice_pos
     - a1
     - a2
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
     - replica VDS weak / steer (mV)
     - supply (uA)
   * - tt
     - 0
     - -1.84
     - +0.50
     - -0.56
     - -0.00
     - -0.05
     - +0.00
     - 372 / 350
     - 77 / 315
     - 169.8
   * - tt
     - 6
     - -1.21
     - +0.48
     - -0.53
     - +0.02
     - -0.03
     - +0.03
     - 238 / 216
     - 76 / 182
     - 170.6
   * - ss_hot
     - 0
     - -2.06
     - +0.49
     - -0.65
     - -0.08
     - -0.17
     - -0.07
     - 346 / 324
     - 60 / 309
     - 148.9
   * - ss_hot
     - 6
     - -1.35
     - +0.47
     - -0.61
     - -0.04
     - -0.13
     - -0.03
     - 213 / 191
     - 59 / 176
     - 149.4
   * - ff_hot
     - 0
     - -1.84
     - +0.45
     - -0.62
     - -0.08
     - -0.17
     - -0.07
     - 324 / 302
     - 60 / 287
     - 189.0
   * - ff_hot
     - 6
     - -1.27
     - +0.44
     - -0.58
     - -0.03
     - -0.14
     - -0.02
     - 191 / 169
     - 59 / 154
     - 189.7


The top rows are within 0.17 mV everywhere, but the two replicas draw 60 uA of supply (196.7 uA
at ff_cold, slice_pos 6, before the bias cell) and add 1547 um2 of gate area. That exceeds both
the supply rule of the sizer (1.2 times the tracked current plus IBIAS under 200 uA) and the
79 um2 that the area row leaves beside its 1200 um2 reserve. A replica that reached the same
residual with less current would need a current gain after the weak device, at tens of nA, and
was not tried.

All variants
------------

Worst figures over the runs made (ten runs are all five corners at both slice positions, six runs
are tt, ss_hot and ff_hot). "Met" counts the runs in which a4, i4 and b4 are all inside the
limit. The supply is the largest over those runs, ff_cold at slice_pos 6 where it was run.

.. list-table::
   :header-rows: 1

   * - variant
     - runs
     - worst a4
     - worst i4
     - worst b4
     - met (of runs)
     - largest change of a1 to a3
     - most supply (uA)
     - added gate area (um2)
   * - baseline
     - 10
     - -1.59
     - -1.70
     - -1.58
     - 6
     - 0.00
     - 127.1
     - 0
   * - d_refhi_w1
     - 6
     - -0.82
     - -0.67
     - +0.18
     - 6
     - 0.01
     - 145.0
     - 510
   * - d_refhi_rvt_w1
     - 6
     - -0.27
     - +0.16
     - +0.85
     - 6
     - 0.01
     - 144.9
     - 510
   * - d_refhi_lvt_tuned
     - 10
     - -0.27
     - -0.29
     - -0.26
     - 10
     - 0.01
     - 158.4
     - 689
   * - d_refhi_rvt_tuned
     - 10
     - +0.06
     - +0.09
     - +0.14
     - 10
     - 0.01
     - 148.1
     - 462
   * - d_t25h_w05
     - 10
     - -0.57
     - +0.66
     - +0.94
     - 10
     - 0.01
     - 128.1
     - 26
   * - d_t25h_rvt_w05
     - 10
     - +0.53
     - +0.75
     - +1.01
     - 8
     - 0.02
     - 128.1
     - 26
   * - d_t25h_tuned
     - 10
     - +0.51
     - -0.59
     - -0.60
     - 10
     - 0.01
     - 128.0
     - 23
   * - s_tail4_125
     - 6
     - -1.26
     - -1.36
     - -1.25
     - 2
     - 31.36
     - 128.6
     - 80
   * - s_w34_quarter
     - 6
     - -2.97
     - -3.13
     - -2.95
     - 0
     - 1.11
     - 122.4
     - -285
   * - s_w34_double
     - 6
     - -1.25
     - -1.34
     - -1.24
     - 2
     - 0.26
     - 122.5
     - 380
   * - s_all_double
     - 6
     - -1.32
     - -1.42
     - -1.31
     - 2
     - 0.40
     - 122.6
     - 951
   * - k_ref4_102
     - 10
     - +0.62
     - -0.66
     - +0.62
     - 10
     - 0.05
     - 127.1
     - 2
   * - k_ref4_w5910
     - 10
     - +0.60
     - -0.67
     - +0.60
     - 10
     - 0.05
     - 127.1
     - 2
   * - r_w2
     - 10
     - -0.53
     - -0.62
     - -0.52
     - 10
     - 0.04
     - 173.5
     - 1037
   * - r_w3
     - 10
     - -0.08
     - -0.17
     - -0.07
     - 10
     - 0.04
     - 196.7
     - 1547


At the 1.425 V stress supply (ss_hot and ff_hot, slice_pos 6), the corrections hold as at 1.5 V
and i4 loses 0.1 to 0.2 mV to the smaller slope:

.. list-table::
   :header-rows: 1

   * - variant
     - corner
     - a3
     - a4
     - i4
     - b4
     - top pair VDS (mV)
   * - baseline
     - ss_hot
     - -0.57
     - -1.47
     - -1.66
     - -1.47
     - 141 / 120
   * - baseline
     - ff_hot
     - -0.53
     - -1.55
     - -1.85
     - -1.56
     - 120 / 98
   * - k_ref4_w5910
     - ss_hot
     - -0.61
     - -0.45
     - -0.64
     - -0.45
     - 140 / 119
   * - k_ref4_w5910
     - ff_hot
     - -0.58
     - -0.55
     - -0.85
     - -0.55
     - 119 / 97
   * - d_t25h_tuned
     - ss_hot
     - -0.58
     - -0.48
     - -0.67
     - -0.60
     - 140 / 118
   * - d_t25h_tuned
     - ff_hot
     - -0.54
     - -0.40
     - -0.69
     - -0.50
     - 118 / 96
   * - d_refhi_rvt_tuned
     - ss_hot
     - -0.58
     - -0.08
     - -0.17
     - -0.08
     - 139 / 117
   * - d_refhi_rvt_tuned
     - ff_hot
     - -0.54
     - -0.10
     - -0.32
     - -0.12
     - 117 / 95
   * - r_w3
     - ss_hot
     - -0.61
     - -0.02
     - -0.21
     - -0.03
     - 139 / 117
   * - r_w3
     - ff_hot
     - -0.57
     - -0.03
     - -0.35
     - -0.06
     - 117 / 95


Conclusion
----------

We recommend attempt 3 for the slice. In the folder cell, which both folders share, the
reference device of pair 4 becomes

- XMR4: drain OUTN, gate R4, source S4, body VSS, sky130_fd_pr__nfet_01v8_lvt, W = 59.10 um
  (nf 12, fingers of 4.925 um), L = 0.82 um,

and every other device stays as emitted (XMI4: drain OUTP, gate VIN, source S4, W = 57.96 um,
nf 12, L = 0.82 um). On the schematic netlist with the emulated tracking bias, a4, i4 and b4 then
meet at all ten corner and position pairs, with the best figure of a buildable attempt at
-0.67 mV (i4, ff_hot, slice_pos 0), against -1.70 mV before. It needs no current, no new
reference and 1.9 um2. The sizer's end term should gain the matching term, ln(W_R / W_I) / g at
each corner, so that the predicted a4, i4 and b4 stay comparable with the check.

The dummy on T25_H (attempt 1) gives nearly the same spread (-0.60 to +0.51 mV) at more cost.
Neither can remove the temperature spread of the end term, and 0.6 mV of the 1 mV limit is used
at the hot and cold ends. The corrections that do remove it need a reference near 200 mV above
the top tap, which lies above VDD for the upper folders, or about 60 uA of supply.

Not run here: the extracted netlist, the real bias cell (the tracking bias was emulated by IBIAS),
the bandwidth bench, mismatch samples, and the sf and fs corners. The attempts with six runs were
not run at the cold corners.

The converter's top end
-----------------------

Every attempt above was judged on the slice bench, where the interpolator's closing chain gives
output B at slice_pos 6 an imitated upper neighbour, folder 6 with its sides crossed. In the
converter that neighbour is folder 0 one fold up, which has no pair above the top tap, so it stays
saturated at the top crossing. The converter bench (doc/converter.rst) puts the top crossing
(level 63, b4 at slice_pos 6) 11.5 to 15.1 mV late over the five corners, and level 62 (i4) 4.8
to 5.4 mV late. That error is more than ten times the end term studied here, so the top
correction is to be judged on the converter bench.
