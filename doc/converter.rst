Converter bench
===============

The converter bench builds the fine path of the 6-bit converter from the extracted slice and gives its INL and DNL. Eight folders sit on taps k, k + 8, k + 16 and k + 24 (k = 0 to 7) of the 32-segment ladder, and interpolation by two between neighbouring folders gives sixteen outputs, each crossing zero four times. The 64 crossings lie one LSB apart, at REFLO + m LSB with LSB = 0.8 V / 64 = 12.5 mV.

.. list-table::
   :header-rows: 1

   * - output
     - crossings at level m
   * - folder k (F0 to F7)
     - 2 (k + 8 j) + 1, j = 0 to 3
   * - interpolator k (I0 to I6), between folders k and k + 1
     - 2 (k + 8 j) + 2
   * - interpolator 7, between folder 7 and folder 0 one fold up
     - 0, 16, 32, 48

Building the path from slices
-----------------------------

The slice at slice_pos k holds folder k (output A), folder k + 1 (output B) and the interpolator between them, each with its own ladder shifted by k taps. The bench places seven slices, at slice_pos 0 to 6, each with its own REFLO, REFHI, REFBOT and IBIAS sources and the 50 fF load of signoff's benches on every output. Slice k gives folder k and interpolator k, slice 6 also gives folder 7, and the B outputs of slices 0 to 5 are copies of folders 1 to 6 that load interpolator k as the converter does.

Interpolator 7 closes the ring. Folder 0 crosses at taps 8, 16 and 24 with the sense opposite to that of folder 7 at taps 7, 15 and 23, so the upper neighbour of folder 7 is folder 0 with its sides crossed. Interpolator 7 is drawn in the bench from the slice's own resistor units, F7P to I7P to F0N and F7N to I7N to F0P, with R_int on each side of I7 as in the slice's interpolator. We do not close the ring with an eighth slice at slice_pos 7. Its ladder would reach 1.665 V, above the supply, and its B folder would hold a pair at tap 32, which folder 0 of the converter does not have.

Inside the slice a closing chain of 2 R_int runs from each side of A to the other side of B. It imitates the neighbour that A has below and that B has above, so a slice on its own sees the ring (the plan's section Interpolator). In the converter every direct output has real neighbours instead, interpolator k - 1 below and interpolator k + 1 above. The bench gives them: at each end of every closing chain a second chain of 2 R_int runs to a grounded source at 2 V(L) - V(far end), where L is the real neighbour's interpolated node. The two chains together then carry (V - V(L)) / R_int into the node, which is exactly the current of the chain R_int to L in the converter. At folder 0 below and folder 7 above, where interpolator 7 is drawn as resistors, the source sits at 2 V - V(far end) and the two chains cancel. The sources are ideal elements of the bench, not of the block.

The source must be grounded. One that floats across the second chain, from the node to its far end, returns the chain's current to the node it was meant to correct, and the bench then reads exactly as if there were no second chain. A test holds every source of the deck to ground.

A first version of the bench corrected only the two ends of the ring and left the other slices with their closing chains. The interpolated outputs next to the ends then moved by 2 to 4 mV, because their two direct nodes saw different kinds of neighbour (one real, one imitated), and the imitation is exact only at the direct node's own crossing.

Measurement
-----------

An ideal comparator reads each output at its zero crossing. The coarse path is ideal: each crossing is searched only within 100 mV of its own level (half a fold), so it is never taken for another crossing of the same output. VIN is swept once, from REFLO - 106.25 mV to REFLO + 63 LSB + 106.25 mV in 6.25 mV steps, and each crossing is interpolated between sweep points as in the slice's crossing bench.

- INL is absolute. The transition to code m (m = 1 to 63) is compared with REFLO + m LSB, and neither an end point nor a gain is taken out. inl_lsb is the largest magnitude.
- DNL of code c (c = 1 to 62) is the width from transition c to transition c + 1, less one LSB. dnl_lsb is the largest magnitude.
- Level 0 is REFLO itself, the bottom of the range and no transition of the transfer. Interpolator 7 crosses there, and the bench prints it (t_m00) without using it.

If any transition is not found, the bench prints no INL or DNL, and the rows converter_inl and converter_dnl have no value at that corner. signoff runs the bench at every locked corner. Both rows are stretch rows of the specification and gate nothing.

``python3 -m gerfold converter`` reads the bench's log of every corner from signoff's run and computes the INL and DNL again in Python from the printed transitions, with the LSB from the design file. Every printed figure must agree within 0.01 LSB, so an LSB of 25 mV or a swapped sign in the deck fails. It then sets the converter's error at each of the 24 crossings that the slice bench measures (slice_pos 0 and 6) beside the slice bench's own error from signoff's values.csv. CI runs it after signoff, and a difference over 0.25 mV fails CI unless signoff/pending lists gerfold:closing_chain.

Results
-------

The tables below are generated by ``python3 -m gerfold converter --rst doc/converter_tables.rst`` from the converter runs of the CI run (.ci/run on a clean clone) of the commit named in their first line. The second table gives, at each corner, the converter's error at the end crossings of the slice bench (a1, i1 and b1 at slice_pos 0, a4, i4 and b4 at slice_pos 6) beside the slice bench's own, and the largest difference among the other 18.

.. include:: converter_tables.rst

Over the five corners the INL is 0.92 to 1.21 LSB and the DNL 0.53 to 0.78 LSB, both over the 0.5 LSB of the stretch rows. Both are set by the top end alone, levels 62 and 63. Up to level 60 the INL stays within 0.18 LSB and the DNL within 0.05 LSB at every corner. The transitions of fold 1 (levels 1 to 16) sit 0.3 to 1.8 mV early and those of folds 2 and 3 within 0.8 mV of their levels. Fold 4 up to level 60 stays within 0.9 mV at tt and the cold corners and runs up to 2.2 mV early at the hot corners, the pattern of the slice's error rows. The errors move smoothly from level to level, so the DNL is small wherever the ring is whole.

Closing chain
-------------

The converter's top crossing is that of folder 7 at tap 31 (level 63). Its upper neighbour is folder 0 one fold up, through interpolator 7, and folder 0 has no pair at tap 32: its last pair sits at tap 24, so at the top crossing it is saturated. The neighbour then pulls on folder 7's output with its full swing, where at every other crossing it pulls with the signal of a pair 25 mV away, and the top crossing moves 11.5 to 15.1 mV late. Interpolator 6 (level 62) takes about half of that, and folder 6 (level 61) 1.2 to 1.6 mV.

The slice bench does not show this. At slice_pos 6 its closing chain gives output B the signal of A with its sides crossed, a neighbour that still has a pair 25 mV away, so b4 at slice_pos 6 reads -0.3 to -1.5 mV where the converter gives +11.5 to +15.1 mV. The imitation hides 11.8 to 16.7 mV at b4, 5.2 to 7.1 mV at i4 and 1.25 to 1.56 mV at a4. At the bottom end the difference is smaller: folder 7's bottom dummy pair (tap -1) crosses one fold below its first pair, so folder 0 at tap 0 has a real neighbour crossing, and a1 at slice_pos 0 moves by 0.54 to 0.75 mV. Elsewhere the differences stay within about 0.3 mV, largest at the fold boundaries next to the ends of the ring (a2 at slice_pos 0, b1 at slice_pos 6).

We do not change the slice bench. To present the real neighbour it would need folder 0 of a second slice and interpolator 7, which is the converter bench itself, and its top rows would then measure the converter's top end, not the slice. The difference is listed in signoff/pending (gerfold:closing_chain), and the top correction of the converter is left to the design issue on the top end. It needs folder 0 to see a crossing one fold above tap 31, for example a dummy pair on a reference above the top tap, which the supply does not allow for the plain pair (the plan's section Folder), or a top code taken from the coarse path.

Mismatch
--------

``python3 -m gerfold converter --samples 40 -j 6`` runs the converter bench at tt over 40 mismatch samples with the kit's mismatch switched on and the fixed seeds 1 to 40 of signoff's samples. Each sample draws the mismatch of all seven slices at once, so it is not the draw of the slice's sigma rows. The figures below were made outside CI with that command, its sample runs written with ``--work`` to a folder outside the tree, on the work tree of the change that adds this page, on the extracted netlist with sha256 af6092cd6f9fd0989a0f1fd18f0cbd398e22060a91fc1b4b3e51b023d3647911 (the one of 874613c). To check that the command draws as signoff does, its deck was built once from the crossing bench at slice_pos 0 with seed 1, and the crossings a1, i2 and b4 came out as signoff's sample 1 of that bench to all seven printed digits (0.7038911, 0.9144481 and 1.326149 V), against 0.7005419, 0.9155315 and 1.326929 V without mismatch.

.. list-table::
   :header-rows: 1

   * - transitions
     - worst INL (LSB)
     - worst DNL (LSB)
     - samples inside 0.5 LSB in both
     - largest mean error and 3 sigma of one transition (mV)
   * - levels 1 to 63
     - +1.195 (sample 5)
     - +0.683 (sample 24)
     - 0 of 40
     - 16.43 (level 63)
   * - levels 1 to 60
     - -0.412 (sample 14)
     - +0.291 (sample 22)
     - 40 of 40
     - 5.01 (level 5)

The whole transfer misses in every sample, because of the top end. Below it every sample stays inside 0.5 LSB, with a margin of 0.09 LSB on the worst INL. The largest 3 sigma of one transition is 4.16 mV (level 49), 1.39 mV of sigma, and with the mean error the worst transition reaches 5.01 mV at level 5 in fold 1.

The design file's INL budget puts the slice at 8.35 mV at 3 sigma before the comparator (folder 7.95 mV, ladder 0.4 mV), against half an LSB, 6.25 mV. The budget takes the folder term at the worst corner and position, from error_a1 and the sigma rows, while the samples here are at tt, so the two are not the same quantity. At tt the 40 samples put the worst transition at 5.01 mV, 1.24 mV inside half an LSB and 3.34 mV under the budget's sum. A draw of 40 scatters by about 11 % in sigma, so the 3 sigma figures carry about 0.5 mV of that scatter.

Run time
--------

One converter run took 92 s on one core at tt (``signoff sim signoff/fold_slice.toml converter --corner tt -j 1``), about 20 times a crossing run, because the bench holds seven slices and solves them together at 161 sweep points. signoff runs it once at each of the five corners. In the timed two-core CI run of 2b56f97 the specification took 374 s longer than without the bench, and the whole run 2053 s (doc/ci_run.rst).
