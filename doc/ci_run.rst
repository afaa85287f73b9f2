CI run
======

We timed one whole CI run on two cores, on a clean clone of commit dd5e55e beside the project
with an empty HOME::

    git clone . ../clean && cd ../clean && HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

It exited 0 after 1218 s (20.3 minutes), with ``SIGNOFF OPEN`` as the last line of
``signoff run``. Every failing row was in signoff/pending.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make emit layout extract``
     - 10
   * - tests (30)
     - 1
   * - signoff lock, drc, lvs, pex
     - 15
   * - signoff spec (crossing and bandwidth benches, 420 runs)
     - 1200

The specification rows take nearly all of the time. Of them, the 400 mismatch runs of the
crossing bench (40 samples at five corners and two slice positions) are the bulk. doc/benches.rst
gives the run time of one crossing run and how it was brought down.

Results
-------

drc, lvs and pex passed, and the area row passed at 14679 um2 against 15000 um2. Every one of
the 12 crossings was found at every corner and at both slice positions on the extracted
netlist. The rows that pass are error_a2, error_i2, error_b2, supply_current (151.3 uA at most,
against 200 uA) and area. The error rows of folds 1, 3 and 4 and every sigma, slope and
bandwidth row fail, each with its worst figure in its signoff/pending row. The causes are the
hand sizes and the plain mirror bias, which the sizer and the tracking bias cell replace.

Run with the planted faults
---------------------------

We timed the same command again on a clean clone of commit 1b69099, which adds ``make
check-layout`` and the seven [[fault]] entries of doc/faults.rst. It exited 0 after 2978 s
(49.6 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make emit layout extract``
     - 16
   * - ``make check-layout`` and tests (68)
     - 7
   * - signoff lock, drc, lvs, pex (as each reports)
     - 37
   * - signoff spec (unchanged benches, 420 runs)
     - 2644
   * - signoff faults (four spec entries of ten runs each, two lvs entries, one command)
     - 299

The specification rows took 2644 s against 1200 s in the first timed run, with the same
benches and netlist. The crossing runs of this run took 6 to 14 s each on the two cores, so the
machine was slower than the one of the first run. The limit of 60 minutes still holds, with
about ten minutes to spare. The faults added five minutes, because each spec entry simulates
its one row at five corners and two slice positions without mismatch samples.

Run with the decomposition
--------------------------

We timed the same command on a clean clone of commit 496f1e2, which adds the unit tests of the
tables, the area model, the budget and the decomposition, and the decomposition run at tt. It
exited 0 after 2799 s (46.6 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make emit layout extract``
     - 17
   * - ``make check-layout`` and tests (208)
     - 29
   * - ``gerfold decompose`` at tt, both slice positions
     - 51
   * - signoff lock, drc, lvs, pex (as each reports)
     - 49
   * - signoff spec (unchanged benches, 420 runs)
     - 2430
   * - signoff faults
     - 263

The decomposition and the new tests add under 1.5 minutes. The limit of 60 minutes holds with
about 13 minutes to spare.

Run with the sizer
------------------

We timed the same command on a clean clone of commit 94690a0, which adds ``make tables``, the
sizer's run with the check that it writes the committed design file, the sizer's and the
specification's tests, and the sized slice in place of the first one (``taskset -c 6,7``). It
exited 0 with ``SIGNOFF OPEN`` as the last line of ``signoff run``, but after 5255 s (87.6
minutes), past the limit of 60 minutes.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make tables``
     - 47
   * - ``gerfold size --compromise`` and the check against the committed file
     - 49
   * - ``make emit layout extract``
     - 17
   * - ``make check-layout`` and tests (322)
     - 164
   * - ``gerfold decompose`` at tt, both slice positions
     - 59
   * - signoff lock, drc, lvs, pex (as each reports)
     - 29
   * - signoff spec (420 runs)
     - 4363
   * - signoff faults (eight entries)
     - 547

The steps that the sizer adds take about 4.5 minutes. The specification rows took 4363 s
against 2430 s in the run of 496f1e2. Each crossing run took about 20 s on the two cores,
where the same deck took 5 to 8 s alone on an idle core of the same machine. Most of that
difference is signoff's ``.spiceinit``, whose ``set ngbehavior=hsa`` makes one sized-slice run
take 17.3 s against 5.3 s without it, on one idle core. With it, the first slice's extracted
netlist takes 14.8 s in the same deck, so the sized slice costs about 17 % more a run. The
first slice's runs took 6 to 14 s in the run of 1b69099, so the machine was slower in this run
as well. From the run of 496f1e2, the added steps and the dearer runs would give about 57
minutes. We could not show the limit held on this machine, and it is listed in signoff/pending
(gerfold:ci_time).

Run with the seeded benches
---------------------------

We timed the same command on a clean clone of commit afb7cd2 (``taskset -c 0,1``, empty HOME,
nothing else running on the machine). It adds the seeded crossing and bandwidth sweeps of
doc/benches.rst, the sizer's wiring from an extracted fixture and the layout package. It exited
0 after 1033 s (17.2 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make tables``
     - 36
   * - ``gerfold size --compromise`` and the check against the committed file
     - 42
   * - ``make emit layout extract``
     - 17
   * - ``make check-layout`` and tests (335)
     - 97
   * - ``gerfold decompose`` at tt, both slice positions
     - 37
   * - signoff lock, drc, lvs, pex (as each reports)
     - 20
   * - signoff spec (420 runs)
     - 700
   * - signoff faults (eight entries)
     - 97

The specification rows took 700 s against 4363 s in the run of 94690a0. A seeded crossing run
takes 2.6 to 3.1 s on an idle core against 3.4 to 10.6 s before, and signoff ran two at a time
on the two cores. Part of the difference is the machine, whose speed changed within the day:
the sizer's spec_infeasible run took 23 s in a test run at 14:20 UTC and 31 to 37 s after 15:40
with the same code, and ``signoff run --only spec`` with the seeded decks took 618 s on two
cores while other work ran on the other six. Every row and every fault has the status it had at 00399e6: the errors of
folds 2 and 3, sigma_i1, the supply current and the area pass, and every other row and the
load_quarter_unit_slope fault are open with their signoff/pending rows.

The slowest tests of this run are the two whole sizer runs on the test specifications (23 to 31 s
and 14 to 18 s on two cores), the quick model against the full one (6 to 8 s) and the dummy-tail
step against ngspice (6 s). The re-sweep of the decomposition now sweeps only the window of a2,
three sweeps in parallel, and went from 9.1 s to 4.0 s. Starting the two sizer runs beside the
other tests made the suite slower on two cores (75 s against 68 s), because the suite is bound by
its processor time, so that change was not kept.

Run with the prediction check
-----------------------------

We timed the same command on a clean clone of commit d98975c (``taskset -c 0,1``, empty HOME,
nothing else running on the machine, ``/usr/bin/time -v`` around it). It adds ``gerfold check``
(doc/check.rst) after the decomposition, its tests and the fault port_order_swapped. It exited 0
after 1057 s (17.6 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``. The
times below are the differences of the ``ci:`` lines of that run's log, and signoff's own times
of its items.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make tables``
     - 29
   * - ``gerfold size --compromise`` and the check against the committed file
     - 23
   * - ``make emit layout extract``
     - 9
   * - ``make check-layout`` and tests (399)
     - 103
   * - ``gerfold decompose`` at tt, both slice positions
     - 28
   * - ``gerfold check`` at five corners and both slice positions (495 figures)
     - 73
   * - signoff lock, drc, lvs, pex (as each reports)
     - 20
   * - signoff spec (420 runs, as it reports)
     - 649
   * - signoff faults (nine entries, as it reports)
     - 133

The prediction check took 73 s, within the 10 minutes that issue 5 allows it on two cores. It
printed ``check: OPEN`` with three misses, each listed in signoff/pending under
``gerfold:check:``: error_a1 at ss_cold and ss_hot, slice_pos 0, and the comparator's share of
the INL sum. Every row and every fault has the status it had at 11531a7, and the new fault
port_order_swapped is caught. The whole run took 17.6 minutes against 17.2 at afb7cd2: the
check and the longer test suite add about 2.5 minutes, the faults 36 s more (133 s against 97 s,
with the new entry running ``gerfold check`` at tt), and the specification rows took 649 s
against 700 s with the same benches.

Run with the tracking bias cell
-------------------------------

We timed the same command on a clean clone of commit 750f4f6 (``taskset -c 0,1``, empty HOME,
nothing else running on the machine). It adds the tracking bias cell with its two benches
(startup on the slice, 20 runs; bias_loop on the bias cell alone, 10 runs), the load-drop
figures of ``gerfold check`` and the stress command's tests. It exited 0 after 1511 s
(25.2 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - pip install, ``make tables``
     - 30
   * - ``gerfold size --compromise`` and the check against the committed file
     - 26
   * - ``make emit layout extract``
     - 11
   * - ``make check-layout`` and tests (475)
     - 222
   * - ``gerfold decompose`` at tt, both slice positions
     - 83
   * - ``gerfold check`` at five corners and both slice positions (575 figures)
     - 241
   * - signoff lock, drc, lvs, pex (as each reports)
     - 16
   * - signoff spec (450 runs, as it reports)
     - 681
   * - signoff faults (nine entries, as it reports)
     - 211

The decomposition and the prediction check took about three times as long as at d98975c. Their
decks do not seed the bias cell's nodes as the benches now do, which is the likely cause, but it
was not measured. In the benches that seeding took a crossing run of the extracted slice from
39 s to 4 s (doc/benches.rst). The tests grew by two ngspice runs (the load drop at tt and the stress
command on the schematic netlist).

Run with the generator's own limits
-----------------------------------

We timed the same command on a clean clone of commit 4e67a70 (``taskset -c 0,1``, empty HOME,
nothing else running on the machine). It adds tests/test_limits.py, which draws 21 designs just
inside the generator's limits (four at a time) and refuses 25 just past them. It exited 0 after
1522 s (25.4 minutes), with ``SIGNOFF OPEN`` as the last line of ``signoff run``, spec 12 of 53
and faults 8 of 9 as before.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make tables``
     - 29
   * - ``gerfold size --compromise`` and the check against the committed file
     - 21
   * - ``make emit layout extract``
     - 10
   * - ``make check-layout`` and tests (533)
     - 276
   * - ``gerfold decompose`` at tt, both slice positions
     - 78
   * - ``gerfold check`` at five corners and both slice positions (575 figures)
     - 222
   * - signoff spec (as it reports)
     - 668
   * - signoff faults (nine entries, as it reports)
     - 212

Run with the views
------------------

We timed the same command on a clean clone of commit ff25065 (``taskset -c 0,1``, empty HOME,
nothing else running on the machine). It adds the LEF abstracts, the model fit and comparison at
tt, and the datasheet. It exited 0 after 1634 s (27.2 minutes), with ``SIGNOFF OPEN`` as the
last line of ``signoff run``, spec 12 of 53 and faults 8 of 9 as before.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make tables``
     - 32
   * - ``gerfold size --compromise`` and the check against the committed file
     - 25
   * - ``make emit layout lef extract``
     - 12
   * - ``make check-layout`` and tests (636)
     - 335
   * - ``gerfold decompose`` at tt, both slice positions
     - 84
   * - ``gerfold check`` at five corners and both slice positions
     - 227
   * - ``gerfold model`` at tt, both slice positions, and the committed parameters
     - 12
   * - signoff lock, rebuilt, lef, pex, lvs, drc (as each reports)
     - 14
   * - signoff spec (as it reports)
     - 680
   * - signoff faults (nine entries, as it reports)
     - 218
   * - ``gerfold datasheet``
     - 3

The tests grew from 533 to 636 and took about a minute longer than at 4e67a70. The time of each
new test was not measured.

Run with the converter bench
----------------------------

We timed the same command on a clean clone of commit 2b56f97 (``taskset -c 0,1``, empty HOME,
nothing else running on the machine). It adds the converter bench, which signoff runs at the five
corners, and ``gerfold converter`` after signoff. It exited 0 after 2053 s (34.2 minutes), with
``SIGNOFF OPEN`` as the last line of ``signoff run``, spec 12 of 53 and faults 8 of 9 as before.

.. list-table::
   :header-rows: 1

   * - step
     - time (s)
   * - ``make tables``
     - 34
   * - ``gerfold size --compromise`` and the check against the committed file
     - 26
   * - ``make emit layout lef extract``
     - 14
   * - ``make check-layout`` and tests (673)
     - 320
   * - ``gerfold decompose`` at tt, both slice positions
     - 99
   * - ``gerfold check`` at five corners and both slice positions
     - 250
   * - ``gerfold model`` at tt, both slice positions, and the committed parameters
     - 11
   * - signoff lock, rebuilt, lef, pex, lvs, drc (as each reports)
     - 19
   * - signoff spec (as it reports)
     - 1054
   * - signoff faults (nine entries, as it reports)
     - 233
   * - ``gerfold converter`` and ``gerfold datasheet``
     - 4

The specification took 374 s longer than at ff25065, which is the five converter runs. The run
stays about 26 minutes inside the hour.
