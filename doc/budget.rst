Budget
======

The budget is the sizer's model of the slice. It predicts every figure of the locked rows from
the gm/ID tables of the kit's devices and the sizes in the design file, without a circuit
simulation, so that a search can try many sizings. We hold it to a decomposition of our own,
``gerfold decompose``, which takes the same figures apart by device in ngspice. Every budget
term must stay within 25 % of its decomposition term. A term that does not is listed in
signoff/pending and kept as it is.

Tables
------

``make tables`` sweeps nfet_01v8_lvt, nfet_01v8 and pfet_01v8 over VGS (0 to 1.8 V), VDS
(0 to 1.5 V), VSB (0 to 1.2 V) and L, one finger of 5 um, at the five locked corners and at sf
and fs. The model files are included exactly as signoff includes them. Every figure is per um
of width, and the PMOS figures are magnitudes.

- The gate capacitances include the overlaps, which ngspice's BSIM4 vectors leave out.
- The drain junction is split into a gate edge per um of width, an area term per um2 of ``ad``
  and an outer sidewall per um of ``pd - W``. The kit's models count the gate edge in the
  perimeter (permod 1). A device with no diffusion sizes, as in the emitted schematic, still
  has the gate edge, about 0.1 fF/um on nfet_01v8_lvt.
- Each res_high_po unit is a head, which does not scale with L and has no temperature
  coefficient in the kit, and a body, with its capacitance to the body terminal.

``make tables`` took 15 s on 8 cores and 39 s on two (``taskset -c 6,7``), at 8930745, when the
VSB grid ended at 1.0 V. It was carried to 1.2 V for the sizer, whose higher ranges put the top
of the sweep's common sources above 1.0 V.

A lookup interpolates from the 16 grid points round the bias, in the same order as the curve
over VGS (linear in VDS, then log ID for VSB, L and VGS), and agrees with it to 1e-14. The
budget's pair sources and crossings start from the last solution, and its network solves
take only the columns they need. ``python3 -m gerfold budget --corners tt --slice-pos 0`` on
the first slice's sizes took 47 s before these changes and 4 s after (at 40f6ed0), with every
term the same to 5e-5 of its value.

The model
---------

The DC state is solved at each input voltage.

- The bias mirror sets the tail gate from the diode at IBIAS. Each tail's current then follows
  its own drain voltage, which is the common source of its pair.
- The bleed follows the sink, the PMOS reference and its own drain voltage.
- The common source of every pair of both folders is solved from the tables with both folders'
  node voltages. The output nodes are a network of the loads and the ring. Each string of the
  network is drawn as six pi sections of its resistance and body capacitance, and the network
  and the pairs are iterated to a fixed point.
- A crossing is the root of the output difference inside the bench's search window.

The small-signal model takes gm, gmbs and gds of every pair device and the tail's conductance,
and the impedance matrix of the node network. Each offset term is the crossing shift for a
one-sigma step of one device or string, over the slope, summed in quadrature by group. The
sigmas are the kit's own. A MOS device has sw_mm_vth0 / sqrt(W L). A res_high_po unit has a
body term over sqrt(w l) and a head term over sqrt(w), with the drawn w and l as in the kit's
subcircuit, weighted by the body and head resistance. A string of n units has that over
sqrt(n).

The systematic error is split at the ideal input into three named parts:

- the residual current that the steered pairs leave on their off side;
- the steered tails' distance from the active tail's current (DIBL, since their drains follow
  the input);
- the same for the bottom dummy's tail.

What the split does not hold is printed as ``zc_other_mv``.

The bandwidth uses the node network with the lumped capacitance of each output node added:

- the 50 fF pin;
- the gate-drain capacitance of every pair drain and of the bleed;
- the drain junctions, from the extracted diffusions where there is an extraction, else the
  gate edge;
- the wiring of the net and the coupling between P and N, from the last extracted netlist.

Each used tap is a node of the ladder, which is held at REFBOT, REFLO and REFHI. A tap is loaded
by the gate capacitance of every reference device on it, with Cgs bootstrapped by the common
source and Cgd multiplied by the drain's gain. VIN feeds each tap through Cgs, by the
fraction of VIN that the common source follows, and through Cgd, by the drain's gain. The
response of an output is then the sum over every pair of its drain currents, with its
reference moved by the ladder, through the node network. The bandwidth is where that
response falls 3 dB.
A decoupling capacitor from every used tap to VSS can be given to the model
(``Slice(..., decoupling=C)``); the slice has none yet.

The closed-form relations are sympy expressions in gerfold/budget.py, each with a unit test
against a hand calculation:

.. list-table::
   :header-rows: 1

   * - relation
     - expression
   * - slope of a direct crossing
     - g (I/2) R_L R_int / (R_L + R_int)
   * - load drop at a crossing
     - (2.5 - b) I R_L
   * - gain-bandwidth of a direct node
     - g I / (4 pi C)
   * - pole
     - 1 / (2 pi R C)
   * - tap drive
     - 1 - s R C_f / (1 + s R (C_x + C_d)), with C_f the capacitance through which VIN feeds
       the tap (alpha C_x for a common source that follows VIN by alpha)
   * - interpolated bandwidth
     - 1 / (2 pi (tau_d + tau_I))
   * - INL at the input
     - (V_range / 2) max abs(dR/R) + max abs(Vos,f) + max abs(Vos,c) / min S

The supply current is the sum of every tail, IBIAS, the bias sink and the ladder's current from
REFHI. We take its peak over the input sweep at every corner and slice position, and pick the
worst of those; no corner is assumed. The headroom is given for the fold-1 tail at a1 and for
the top pair at a4, each as VDS against VDSAT. The area comes from gerfold/area.py, which
restates the layout generator's block sizes and row placement. It matched four built layouts
to the nanometre (doc/layout.rst).

Decomposition
-------------

``gerfold decompose`` flattens the schematic or the extracted netlist and maps each extracted
finger to its schematic device by its nets. It then adds a 0 V source in series with the gates
of every schematic device and one in series with every resistor string. One ngspice process
runs per corner and slice position. Each process sweeps VIN as the crossing bench does and
takes the peak supply current of the sweep. At every crossing it then runs the following:

- ``op``, for the bias of the tails and pairs and the error of every used tap;
- ``tf`` from VIN and from every series source, for the slope and each shift;
- ``ac`` with a differential current into each output pair, for the node resistance, pole and
  capacitance;
- ``ac`` with a current into each tap of the crossing's fold, for the same figures of the tap;
- ``ac`` from VIN, for the transfer to those taps and the bandwidth.

In the extracted run below (tt, slice_pos 0) the crossing error, slope and bandwidth at a2 and
i3 agree with signoff's own benches to 0.01 mV, 0.1 % and 0.2 %. For the shifts, which signoff
does not simulate, tests/test_decompose.py re-sweeps the schematic at tt twice: with a
one-sigma gate step on the tail XFA/MT1, and with every unit of the ladder string R(t1,t8)
made longer, through the kit's own resistor model, by one string sigma. Each moved crossing
must lie within 2 % of the decomposition's linear shift. In a run of the same two steps the crossing of a2
moved by -0.4188 and +0.5723 mV, against -0.4190 and +0.5729 mV from the decomposition.

CI runs it on the emitted schematic at tt, both slice positions. That run took 90 s on two
cores at 8930745 (``taskset -c 6,7 python3 -m gerfold decompose --corners tt --slice-pos 0 6``).

Agreement
---------

The terms are held at tt and ss_hot, slice_pos 0, at a2, a3, i2 and i3, on the schematic and
on the extracted netlist. Each term must be within 25 % of the decomposition. The crossing
error is near zero by design, so it is held within 0.25 mV instead, a quarter of its row's
limit. The decompositions were made at e7a5f39 and the budget at a81a9a7:

.. code-block:: none

   python3 -m gerfold decompose --netlist schematic --corners tt ss_hot --slice-pos 0 --out build/decompose/schematic.json
   python3 -m gerfold decompose --netlist extracted --corners tt ss_hot --slice-pos 0 --out build/decompose/extracted.json
   python3 -m gerfold budget --no-extracted --against build/decompose/schematic.json --rst doc/budget_schematic.rst
   python3 -m gerfold budget --against build/decompose/extracted.json --rst doc/budget_extracted.rst

On each netlist 245 of the 248 terms are held. The spread of budget against decomposition,
over the two corners and four crossings, is given here. The full tables are generated by the
last two commands.

.. list-table::
   :header-rows: 1

   * - term
     - schematic
     - extracted
   * - slope
     - 0.0 to +1.0 %
     - +0.8 to +1.0 %
   * - crossing error
     - -0.046 to +0.019 mV
     - -0.047 to +0.019 mV
   * - sigma (sum)
     - -0.6 to +0.4 %
     - -0.6 to +0.4 %
   * - sigma groups pair, tails, bleed, loads, ladder
     - -2.5 to +1.3 %
     - -1.6 to +1.1 %
   * - sigma groups steered, dummy, interpolator
     - -4.8 to +2.7 %
     - -4.8 to +2.7 %
   * - sigma group bias
     - -68 to +20 % (three misses)
     - -68 to +22 % (three misses)
   * - direct node resistance
     - +1.3 to +1.6 %
     - +1.3 to +1.6 %
   * - direct node capacitance
     - -12.7 to -8.8 %
     - -11.8 to -9.1 %
   * - direct node pole
     - +8.1 to +12.8 %
     - +8.4 to +11.7 %
   * - I node resistance, capacitance, pole
     - -0.7 to +0.4 %
     - -10.3 to +11.0 %
   * - tap resistance
     - 0.0 %
     - 0.0 %
   * - tap capacitance and pole
     - -6.0 to +6.4 %
     - -7.1 to +7.7 %
   * - tap drive left at 30 MHz
     - -4.2 to -0.6 %
     - +1.1 to +3.7 %
   * - bandwidth
     - -12.0 to -8.9 %
     - -6.7 to -0.7 %
   * - supply current at the crossing
     - -1.0 to +0.1 %
     - 0.0 to +0.1 %

.. include:: budget_schematic.rst

.. include:: budget_extracted.rst

Misses
------

The bias group misses at tt a3, tt i3 and ss_hot a2 on both netlists (for example 0.06 against
0.20 uV at tt a3). The bias mirror moves every tail and the bleed together, so its effect at a
crossing cancels, and what is left on either side is below 0.3 uV. The budget's small-signal
model does not hold a residue of that size, and the term is listed as
gerfold:budget_bias_term. It is more than three orders below every other group. The three misses
leave the sum of the groups inside 1 %.

What the budget shows
---------------------

- The middle folds are slow because of the ladder, not the used tap's own device. The device
  on T16 loads it with about 0.3 pF. The tap's measured 0.96 pF comes mostly from the
  reference devices of the steered pairs below the input. Those devices are off, so their
  gate capacitance is not bootstrapped, and VIN kicks their taps through the common source. The
  ladder carries both effects to the used tap. This is why a3 and a4 are slower than a2, and
  why a1, whose neighbours sit below REFLO, is not limited by its tap. A decoupling capacitor
  therefore has to hold every used tap, not only the one of the crossing.
- The direct node's capacitance is 9 to 13 % short in the budget on both netlists, with the
  pole long by the same amount. The term is inside its band, and it is kept as it is.
- At a2 and a3 the crossing error (0.8 to 1.1 mV) is almost all the steered tails' DIBL
  (0.65 to 0.76 mV) and the bottom dummy's tail (0.15 to 0.32 mV). At a4 it is the end residual
  (-0.97 mV at tt, -2.4 mV at ss_hot, slice_pos 0), as the plan expects with no top correction.
- The decomposition's sigma at a2 (1.69 mV at tt, extracted) is below the 40-sample figure of
  signoff's run (1.90 mV). A 40-sample sigma scatters by about 11 %, and the kit's Monte Carlo varies more
  than the threshold.
- An earlier decomposition outside the project gave loads 0.69 and ladder 0.69 mV at a2. Ours
  gives 0.68 and 0.74 mV, with the kit's drawn-size mismatch terms.

Every corner and both slice positions
-------------------------------------

The budget of every crossing at the five corners and both slice positions, with the extracted
netlist's parasitics, was run at a81a9a7 and took 15 to 20 minutes on one core:

.. code-block:: none

   python3 -m gerfold budget --corners tt ss_cold ss_hot ff_cold ff_hot --slice-pos 0 6 --crossings a1 a2 a3 a4 i1 i2 i3 i4 b1 b2 b3 b4

Its extremes are set here beside the extremes of signoff's last full run on the same
extracted netlist (build/signoff/fold_slice/spec/values.csv at 21446e2). The two are not held
to each other here; that is the prediction check's work.

.. list-table::
   :header-rows: 1

   * - figure
     - budget
     - signoff
   * - crossing error, fold 1
     - -21.4 mV (ss_cold, slice_pos 0, a1) to -2.1 mV
     - -17.1 mV (ss_cold, slice_pos 0, a1) to -2.1 mV
   * - crossing error, folds 2 and 3
     - -1.06 mV (ss_hot, slice_pos 0, a3) to +0.90 mV
     - -1.05 mV (ss_hot, slice_pos 0, a3) to +0.90 mV
   * - crossing error, fold 4
     - -2.68 mV (ss_hot, slice_pos 6, i4) to -0.56 mV
     - -2.57 mV (ss_hot, slice_pos 6, i4) to -0.56 mV
   * - least slope
     - 1.73 V/V (ss_cold, slice_pos 0, a1)
     - 1.84 V/V (ff_hot, slice_pos 0, a1); 1.99 V/V at ss_cold
   * - bandwidth
     - 3.5 to 22.5 MHz
     - 3.4 to 20.3 MHz
   * - supply current, worst
     - 151.3 uA (ff_cold, slice_pos 6)
     - 151.3 uA (ff_hot and ff_cold, slice_pos 6)
   * - area
     - 14679 um2
     - 14679 um2

The weak point is fold 1 at slice_pos 0, where the fold-1 tail has no headroom left at the cold
slow corner (VDS - VDSAT of 0 V in the budget) and the budget overstates the starving. It is
listed as gerfold:budget_fold1. The top pair keeps 74 mV above VDSAT at ss_hot, slice_pos 6, the
least over the corners.
