# wilgm

wilgm sizes current-mode sensor inputs on SKY130 at 1.8 V and ships the sized blocks as signed-off layouts. The first
release is a 50 uA NMOS cascode current mirror in two variants. Block B has its cascode in a deep n-well pocket with the
cascode's gate tied to its p-well; block A is the conventional mirror with block B's devices and a bias branch of
its own (doc/block_a.rst).

## Set-up

Two commands do all the set-up on a fresh machine of the `chip` kind:

| command | what it does |
|---|---|
| `make` | the main job: device tables, the sizer's check that design/mirror_a.sized.json and design/mirror_b.sized.json are what it writes now, the small-signal model against ngspice, schematics, netlists (xschem), layouts (Magic and klayout.db), the own layout check, the LEF, `signoff run signoff/mirror.toml` |
| `make test` | the tests (pytest) and, beside them, the prediction test (`make predict`), after the device tables that both read |

`make tables` (device tables, doc/tables.rst), `make size-check` (the sizer, doc/sizer.rst; `make size` writes
design/mirror_a.sized.json and design/mirror_b.sized.json), `make analysis` (small-signal model, doc/analysis.rst) and
`make layout-check` (the own
layout check, doc/layout.rst), `make lef` and `make views` with `make views-check` (the Verilog-A model, doc/views.rst) are
parts of `make`. `make mc` (500 mismatch samples of the dc bench, doc/benches_b.rst) is not, and CI does not run it;
nor is `make testbench`, which netlists each block's xschem testbench (xschem/mirror_a_tb.sch, xschem/mirror_b_tb.sch) and runs it in
ngspice, as a designer would from xschem (doc/sizer.rst). `build/venv/bin/python -m wilgm.predict DESIGN.json ...`
netlists the schematic of any design file the sizer can write, runs the dc, ac and rout benches on it at tt_27 and
fs_85 and prints the sizer's figures beside them (doc/sizer.rst, Review cases); tests/test_predict.py runs it on the
two review cases in tests/fixtures/. `make predict` runs it on each block's twelve sizing points
(tests/cases/predict/points_a.toml, points_b.toml) and fails when fewer than 10 of a block's 12 agree within 25 %
at tt_27 or fs_85 (doc/prediction.rst).

Both create a Python venv in build/venv with the project and its test tools on first use. `bash .ci/run` is what CI
runs: it installs the Debian packages that are missing, checks that the EDA tools and the kit are there, runs
`make test`, `make tables` and `make`, and prints `signoff/pending`. `make test` builds the device tables first,
because the sizer's tests and the prediction test read them. On 2 cores it took 46 min 20 s (clean clone of commit
f6198f4, both blocks with every bench, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, a local `make` on four
other cores for its first 16 minutes): install 35 s, device tables and `make test` 20 min 15 s together (pytest
11 min 33 s beside the prediction test of both blocks), the rest of `make` 25 min 20 s, in which the sizer's check
sized block B in 19.7 s and block A in 6.5 s, and signoff's spec rows took 9 min 52 s and its faults 14 min 34 s.
Before block A, at d803d99, it took 40 min 37 s. The machine of issue 11 sized block B in 26.6 s on a free core at
fa62a68, where the machine of issue 23 took 12.3 to 13.5 s (`wilgm:sizer_time`, `wilgm:ci_step_times`).

## Tools

| tool | use |
|---|---|
| xschem | schematics and netlists, with the kit's symbols |
| Magic | device generators; extraction inside sign-off |
| KLayout (klayout.db) | placement, wiring and layout measurements |
| ngspice | every simulation, one thread a run |
| netgen | LVS inside sign-off |
| `signoff` | the project's sign-off |

The kit is sky130A under `$PDK_ROOT` (default /opt/pdk). `signoff` is a tool the project needs and does not ship: it
judges what the project builds. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing
item is listed in `signoff/pending`, which holds every figure not met yet and every part of the plan not built yet.

## Layout of the repository

| path | contents |
|---|---|
| wilgm/ | Python package: device tables (sweep, reader, check, charts, NPN), sizer, kit mismatch, small-signal model, own layout check, schematic emitter, kit facts, pocket junction, layout measurement |
| design/ | the built design of each block (one JSON file a block; block B the sizer's design, block A hand-sized, doc/block_a.rst), the sizer's inputs (sizer_a.toml, sizer_b.toml), block B's reference (mirror_b.hand.json, the hand-sized block) and its output (mirror_a.sized.json, mirror_b.sized.json) |
| xschem/ | schematics, symbols and testbenches, generated from design/ |
| layout/ | Magic Tcl device generation, the klayout.db placement and wiring script, the substrate extraction and the LEF writer |
| lef/ | the committed LEF of each block, held equal to the rebuilt one |
| veriloga/ | Verilog-A models of the blocks, compiled by OpenVAF |
| views/ | the snapshot of signoff's values.csv and the model cards written from it |
| benches/ | the bench driver (mirror.py) and its decks, which sign-off runs on both blocks' extracted netlists |
| signoff/ | mirror.toml, the locked mirror.limits.toml, pending |
| doc/ | sizing notes, device tables, the small-signal model, the design review table |
| tests/ | pytest tests; tests/cases/ holds our inputs, tests/fixtures/ files taken from elsewhere, tests/faults/ planted faults |
