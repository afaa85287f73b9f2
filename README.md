# gerfold

gerfold sizes the fine front end of a 6-bit folding and interpolating ADC on the SKY130 process and proves each sizing on a laid-out block. The block is fold_slice: two 4-times folders of cross-coupled nfet_01v8_lvt pairs with res_high_po loads, the reference ladder with its extension below REFLO, a ring-closed resistive interpolator that gives a third output between the two folders, and a tracking bias cell that holds one fold of the ladder across a string of the same resistor units, so that every tail current times the load stays the same over the corners (doc/bias.rst), at a 1.5 V supply. The architecture follows Design of a CMOS 6-bit Folding and Interpolating Analog to Digital Converter (Chapters 1 and 2).

From a design file (designs/fold_slice.toml) gerfold writes xschem schematics and symbols of every cell and of two testbenches into build/xschem/, netlists them with xschem in batch mode (build/netlist/fold_slice.spice is the LVS schematic) and writes the ngspice decks that signoff runs. The layout is built from Magic's sky130 device generators, placed and wired in klayout.db. `gerfold size` writes that design file from the converter's specification (specs/fold_slice.toml): it searches the sizes over the budget equations and the gm/ID tables, holds the rows that the first slice met, and names the rows it misses (doc/sizer.rst). The first slice's hand sizes are kept in tests/cases/first_slice.toml. signoff/pending lists every open part.

`make extract` runs `signoff extract` and then `python3 -m gerfold orient`, which turns every MOS finger of Magic's netlist to the drain and source of the schematic. signoff/fold_slice.toml names that netlist as the extracted one, so signoff checks it against the schematic and simulates every row on it. doc/benches.rst gives the reason, a fivefold slower dc sweep with half of the fingers reversed.

`make layout` also writes the bias cell on its own (build/gds/bias.gds, from the same block that the slice places), which signoff checks and extracts as a second cell for the bias cell's loop bench.

`make layout` first holds every size of the design file to the generator's own limits (layout/limits.py) and exits with 1, naming each device, its size and the limit, without writing a GDS when one is past (doc/layout.rst, Limits of the generator). gerfold size reads the same limits.

`make lef` writes the LEF abstracts of fold_slice and bias (build/lef/) from the built GDS with Magic's `lef write -hide -pinonly`, taking each pin's direction and use from the circuit's port table. lef/ holds the committed copies, which signoff holds to the layout (its lef check) and to the ones just built (rebuilt). See doc/layout.rst, LEF abstract.

`make check-layout` checks the guard rings and the pair row dummies of the built GDS with a KLayout script of our own (doc/layout.rst). It is not a design rule check; DRC, LVS and extraction are signoff's.

The schematics use our own symbols, which xschem finds from its working folder, so open them with xschem started in build/xschem.

## Sign-off

The block is judged by `signoff`, a sign-off command installed on the design machine, which the project needs but does not contain. It runs the kit's DRC, LVS and extraction, and simulates every row of the locked specification (signoff/fold_slice.limits.toml) on the extracted netlist at every corner. Only a last line of SIGNOFF PASS means the block is signed off. SIGNOFF OPEN means that everything that failed is listed, with its reason, in signoff/pending.

## Tools

| tool | use |
|---|---|
| Python 3.11 with numpy, scipy, sympy, klayout, matplotlib and pytest (from PyPI) | the package, layout scripts, datasheet plots and tests |
| xschem with the sky130A xschemrc | schematics and the LVS netlist |
| ngspice with sky130A's combined model library | testbenches |
| Magic with the sky130A tech file | device generation, LEF abstracts |
| OpenVAF | compiles the Verilog-A model to OSDI for ngspice |
| signoff | DRC, LVS, extraction, specification, planted faults |
| GNU patch | the fault patches in tests/faults/, in tests and in signoff's fault runs |

The kit must be under $PDK_ROOT (sky130A).

## Set-up on a fresh machine

Size the slice from the default specification, build it and run the sign-off, leaving the tables, GDS, netlists, benches and the signoff report (build/signoff/fold_slice/report.json) in build/:

    python3 -m pip install -e '.[test]' && make tables size signoff

Run the tests, which need the tables and the emitted and extracted netlists:

    python3 -m pip install -e '.[test]' && make tables emit layout lef extract && python3 -m pytest -q

The whole CI job, including the installs, is `bash .ci/run`. It also runs `make check-layout` and `gerfold check`, and it fails when designs/fold_slice.toml differs from what `gerfold size --compromise` writes.

## Budget and characterisation

`make tables` sweeps nfet_01v8_lvt, nfet_01v8 and pfet_01v8 with ngspice at the five locked corners and at sf and fs, and writes their gm/ID tables (build/tables/<model>__<corner>.npz, one per device and corner), the res_high_po units (build/tables/resistors.json) and a manifest of the kit files and the grid, 225 MB in all (`du -sh build/tables` at 11531a7). The tables are not committed. At 8930745 it took 15 s on 8 cores and 39 s on two (`taskset -c 6,7 make tables`).

`make size` runs `python3 -m gerfold size --compromise`, which sizes the slice from specs/fold_slice.toml over those tables and writes designs/fold_slice.toml with every row's predicted figure and margin, the INL sum and the rows it misses. Without `--compromise` it writes nothing and exits with 1 when a row or the INL sum is missed. doc/sizer.rst describes the search and gives the sized slice's figures beside signoff's.

`python3 -m gerfold check` holds every figure that the design file predicts to ngspice on the emitted netlist, at every corner and slice position: crossing errors within a quarter of their limit and of the same sign, signed slopes, sigma from a sensitivity run, bandwidth and supply current within 25 %, and the terms of the INL sum. It loads the netlist with the wiring and drain diffusions that the sizer assumed. A miss fails it unless signoff/pending lists it under gerfold:check (doc/check.rst).

`python3 -m gerfold stress` runs the crossing bench on the extracted netlist at the stress corners that the specification's ranges allow (1.425 V with the opposite resistor corner, and the skewed sf and fs corners) and marks every figure against the locked limits. It is run by hand, outside CI, and doc/stress.rst records its last run.

`python3 -m gerfold budget` evaluates the budget equations of the slice from those tables at the chosen corners, slice positions and crossings, loading the output nodes with the wiring and drain diffusions of the last extracted netlist when there is one. With `--against` it holds every term to a decomposition run and prints the misses. `python3 -m gerfold decompose` is that decomposition: it takes each crossing apart by device on the schematic or extracted netlist, with ngspice. doc/budget.rst gives both, with the recorded agreement. CI runs the decomposition on the emitted schematic at tt.

`python3 -m gerfold converter` reads the converter bench of the last signoff run, the fine path of a 6-bit converter built from the extracted slice at slice_pos 0 to 6 with an ideal coarse path and ideal comparators. It prints the INL and DNL at every corner, checks them against a second calculation from the same 64 transitions to 0.01 LSB, and sets the converter's crossings beside the slice bench's, where the slice's closing chain stands in for a neighbour (doc/converter.rst). CI runs it after signoff. `python3 -m gerfold converter --samples 40 -j 6` runs the bench over 40 fixed-seed mismatch samples at tt instead, outside CI.

## Views

`python3 -m gerfold model` fits the Verilog-A model of the slice (va/fold_slice.va) to the extracted netlist at tt, ss_hot and ff_hot, both slice positions, writes its parameters (build/model/fold_slice_params.spice, one model card per corner and position) and runs the model, compiled by OpenVAF and loaded by ngspice, side by side with the extracted slice: every crossing within 0.1 mV, every slope within 5 %, the differential outputs at 40 points within 5 % of their swing, every output's sense and every bandwidth within 10 %. va/fold_slice_params.spice is the committed copy; after a re-sizing, `python3 -m gerfold model --out va/fold_slice_params.spice` writes it again. CI fits and compares at tt, and holds the committed parameters to the extracted slice there (doc/model.rst).

`python3 -m gerfold datasheet` writes the datasheet of the last signoff run (build/datasheet/datasheet.rst, with its plots) from build/signoff/fold_slice/report.json, the design file and the model run's extracted sweep. CI writes one for its own run. doc/datasheet.rst is a copy of the one from the CI run of the landed design, and a test refuses it when it describes another design file.

## Layout of the repository

| path | contents |
|---|---|
| specs/ | the converter's specification, the sizer's input |
| designs/ | design files (every device size and value), written by the sizer |
| gerfold/ | the package: specification and design file readers, sizer, cell descriptions, xschem writer, testbenches, gm/ID tables, budget, area model, decomposition, model fit, datasheet, converter check |
| layout/ | the generator's own size limits, Magic device scripts and the klayout.db placement and wiring |
| signoff/ | the locked specification, the signoff configuration and the list of open items |
| lef/ | the committed LEF abstracts of fold_slice and bias |
| va/ | the Verilog-A model of the slice and its fitted parameters |
| tests/ | unit tests; tests/faults/ holds the patches of the planted faults (doc/faults.rst) |
| doc/ | design review table, testbench notes and recorded runs |
