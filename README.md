# sunode

sunode characterises sequential standard cells from their transistor netlists. It reads a cell's SPICE subcircuit, builds the MOS graph and its direct-current-connected components (DCCC) as defined in Tuning Methods for Characterizing Complicated Functionality Circuits, section 2, finds the storage loops, pins and timing arcs by switch-level behaviour, proves every arc in ngspice and writes NLDM Liberty. The method and the measured figures are given in `doc/datasheet.rst`, and the findings of the design reviews, with the tests that cover them, in `doc/design_review.rst`.

## 1. Commands

Two commands do all of the set-up. The first runs the main job, which extracts dfrtp_4 with sunode's own Magic script and then characterises the sample specification `specs/hd_sample.toml` into `build/hd_sample/` and, side by side with it, dfrtp_4 again from the extracted netlist (`specs/hd_sample_extracted.toml`, into `build/hd_sample_extracted/`). The second runs the tests: unit tests, both characterisations with their full-deck twins gate, the main job again in a copy of the project at another path from the simulation cache alone (`scripts/cache_copy`, which fails if that copy runs a single deck), the off-grid gate on every table of both, the critical charges of dfrtp_4 and dlxtp_1 against `reports/qcrit/` with one full-deck twin of each storage net whose deck the reduction cuts, both sign-offs with the four planted faults, and prints the open rows of `signoff/pending`.

```sh
make characterise
make test
```

The sample holds sky130_fd_sc_hd__dfrtp_4 (flip-flop with clear), __dlxtp_1 (transparent-high latch) and __dlclkp_1 (integrated clock gate) on the kit's SPICE netlists at tt_025C_1v80. The other subcommands and targets are listed below, the release targets with the worker counts of the runs in section 5.

| Command                                              | Does                                                                                   |
|------------------------------------------------------|----------------------------------------------------------------------------------------|
| `sunode arcs CELL`                                   | prints a cell's DCCCs, levels, broken feedback edges, loops, pins and arcs; no simulation |
| `sunode arcs CELL --reduce [--depth N]`              | also prints what each kind of deck keeps, ties and cuts at the reduction depth            |
| `sunode characterise --spec SPEC [--depth N \| --full] [--every-twin]` | characterises on decks reduced to `reduce.depth` (or N, or the full cell), with the fixed full-deck twins or every table twin |
| `sunode compare --spec specs/hd_seq.toml --write F`  | writes the arc-set findings against the kit Liberty, keeping the reasons already in F   |
| `sunode compare --check reports/arc_findings.md`     | fails on any finding that the committed report does not list, or lists and is gone       |
| `sunode extract --spec SPEC [CELL ...]`              | extracts cells from the kit's layout with Magic, capacitance only, into OUT/extract/    |
| `sunode offgrid --spec SPEC [--search-every-point]`  | the off-grid gate: direct ngspice runs at every cell centre and outer-line interval centre of every delay and slew table, and three runs (or a full search) at every interval and cell centre of every constraint table, within 5% or 2 ps |
| `sunode grid-study --spec SPEC [--old SLEWS]`        | characterises with the 3-point constraint axis and with the specification's, searches every constraint gate point in full and writes each table's worst error and runs |
| `sunode qcrit --spec SPEC [CELL ...] --check DIR`    | measures the critical charge of every storage net on reduced decks, checks each on the whole cell and compares it with the committed reports |
| `sunode qcrit --spec SPEC [CELL ...] --write DIR`    | the same with every full-deck twin, writing one report and one error histogram (SVG) a cell |
| `make sample`                                        | refreshes the committed Liberty samples in `lib/` and their run reports in `reports/`   |
| `make release-plain-tt JOBS=6`                       | characterises the six release cells at tt, runs the off-grid gate and signs them off, outside CI |
| `make release-extracted-tt JOBS=6`                   | the same on sunode's own extraction of the six cells                                   |
| `make release-qcrit JOBS=8`                          | writes the critical-charge reports of the six cells, plain and extracted               |
| `make reduction-study JOBS=6`                        | characterises the six cells, dfrbp_1 and dfxbp_1 (`specs/hd_study.toml`) with no reduction and at depths 0, 1 and 2 and writes `reports/reduction.md` |
| `make constraint-grid-study JOBS=6`                  | runs `sunode grid-study` on the sample and writes `reports/constraint_grid.md` |

`sunode --help` and `sunode SUBCOMMAND --help` give the options.

## 2. Tools

The tools below must be on `PATH`. They come with the machine image and no registry serves them, so the Makefile stops with a message naming any that is missing.

| Tool      | Use                                                                    |
|-----------|------------------------------------------------------------------------|
| `ngspice` | every simulation (version 45 here)                                     |
| `sta`     | OpenSTA, which reads the written Liberty in `signoff`'s liberty check  |
| `yosys`   | reads the written Liberty in `signoff`'s liberty check                 |
| `magic`   | layout extraction (with the extracted netlists)                        |
| `signoff` | the project's sign-off                                                 |

`signoff` is the sign-off tool that this project needs. `signoff run signoff/hd_sample_plain.toml` simulates the written Liberty again and judges it; only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`. The files under `signoff/*.limits.toml` are the specification's locked limits and are never edited. Its liberty check requires OpenSTA to read the written Liberty with no warning and Yosys to read it, so the unit tests do not run those tools again.

The process kit is read where it lies, under `$PDK_ROOT/sky130A` (models from `libs.tech/combined`, cells from `libs.ref/sky130_fd_sc_hd`). The Makefile finds the kit and the Rust toolchain where this machine keeps them, so that a login shell with no Rust set-up of its own (CI's empty `HOME`, for example) can build. A variable that is already set is left alone, and the others take the defaults below.

| Variable      | Default                     | Used when                                 |
|---------------|-----------------------------|-------------------------------------------|
| `PDK_ROOT`    | `/opt/pdk`                  | unset                                     |
| `RUSTUP_HOME` | `/root/.rustup`             | unset, and `$HOME/.rustup` does not exist |
| `CARGO_HOME`  | `.cargo-home/` in the clone | unset, and `$HOME/.cargo` does not exist  |
| `PATH`        | `/root/.cargo/bin` in front | `cargo` is not on `PATH`                  |

Every target that builds or tests runs `scripts/setup` first. It installs Debian's `cargo`, `rustc` and `rustfmt` where no `cargo` is found. Debian's Rust (1.85) is the nearest served package to the rustup toolchain, which no registry serves. That install has not been run here, because this machine has the rustup toolchain. The script stops with a message naming what is missing when `cargo` does not run, a tool above is not on `PATH` or `$PDK_ROOT/sky130A` does not exist. `.ci/run` installs only `make` where it is missing and leaves the rest to the Makefile.

## 3. Continuous integration

`.ci/run` is the CI entry. It installs `make` where it is missing and calls `make test`, and must end within 60 minutes on two cores. The simulation cache starts empty in CI, so every deck is run.

The command was timed twice, each time in a fresh clone with an empty `HOME` and an empty cache: `taskset -c CORES env -i HOME=/tmp/cihomeN PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin bash .ci/run`, at commit `32a2b54` on cores 6 and 7 with a busy shell loop on each of the other six cores, and at `8edcbe7`, which changes only this file and the datasheet, on cores 0 and 1 with nothing else running. Both ended green with both sign-offs SIGNOFF PASS, in 3,325 s (55.4 minutes) with the other cores busy and 2,725 s (45.4 minutes) with the machine idle. The clones have no `../shared`, so `signoff`'s lock check was not applicable there. The table below gives the step times, read from the times of the files that each step writes. The main job extracts dfrtp_4 and then runs the two characterisations side by side, so their steps overlap.

| Step                                                                   | Minutes, other cores busy | Minutes, machine idle |
|------------------------------------------------------------------------|---------------------------|-----------------------|
| release build of the crate and its tests, unit and integration tests   | 3.3                       | 2.7                   |
| characterisation of the extracted sample, from the end of the tests    | 42.2                      | 33.1                  |
| characterisation of `specs/hd_sample.toml`, from the end of the tests  | 47.3                      | 38.4                  |
| the main job again in a moved copy, from the cache                     | 0.0                       | 0.0                   |
| off-grid gate on both samples                                          | 0.0                       | 0.0                   |
| critical charge of dfrtp_4 and dlxtp_1 against `reports/qcrit/`        | 1.1                       | 1.1                   |
| `signoff run signoff/hd_sample_plain.toml`, four faults                | 3.7                       | 3.2                   |
| `signoff run signoff/hd_sample_extracted.toml`                         | 0.1                       | 0.1                   |
| whole run                                                              | 55.4                      | 45.4                  |

Most of dfrtp_4's time goes to its constraint searches and to the three-run checks of their gate points, which the characterisation runs itself so that the off-grid gate finds them in its cache. Its recovery and removal tables are searched from three histories (datasheet section 3), in 1,053 search transients each, and checked in 681 and 504 transients on the plain netlist; the run report of each sample gives the transients of every table. The delay and slew tables took 1,785 transients on the plain sample (637 on the grids and 780 at the off-grid points in the first round, and 368 for the second round of dfrtp_4's clear table) and 654 on the extracted one, and the off-grid gate ran none of its own. With two characterisations side by side each sunode counts the seconds of its ngspice runs while they share the cores with the other's, so the counts that it prints are about twice the core time (in the idle run dfrtp_4 3,665 s plain and 3,810 s extracted, dlxtp_1 480 s and dlclkp_1 273 s). Both runs wrote run reports, off-grid reports and Liberty samples equal to the committed ones.

The off-grid gate prints the worst error of each table type. It runs the full cell, so it measures interpolation and reduction together. Each delay and slew table is checked at every cell centre and at the centre of every interval on its first and last slew and load, 60 points on a 7 by 7 table (datasheet section 5). The figures below are those of `sunode offgrid` on the two samples in the timed runs above (reports `reports/hd_sample_offgrid.md` and `reports/hd_sample_extracted_offgrid.md`); the bound is 5% or 2 ps, whichever is larger.

| Sample    | Type            | Worst table                   | Error            |
|-----------|-----------------|-------------------------------|------------------|
| plain     | cell_rise       | dlclkp_1 CLK to GCLK          | 5.80 ps (3.64%)  |
| plain     | cell_fall       | dfrtp_4 RESET_B to Q          | 20.52 ps (2.65%) |
| plain     | rise_transition | dlclkp_1 CLK to GCLK          | 0.77 ps (2.04%)  |
| plain     | fall_transition | dfrtp_4 RESET_B to Q          | 2.77 ps (3.47%)  |
| extracted | cell_rise       | dfrtp_4 CLK to Q              | 9.87 ps (1.49%)  |
| extracted | cell_fall       | dfrtp_4 RESET_B to Q          | 19.33 ps (2.48%) |
| extracted | rise_transition | dfrtp_4 CLK to Q              | 2.28 ps (0.70%)  |
| extracted | fall_transition | dfrtp_4 RESET_B to Q          | 6.45 ps (3.74%)  |

The same command checks every constraint table of the written Liberty (datasheet section 5). Each setup, hold, recovery and removal table is checked at the centre of every interval of each axis at every grid point of the other and at every cell centre, and each pulse width at the centre of each interval, by three runs of every side state; a point that misses them is searched in full. In the timed runs above every constraint table that the two sample Liberties hold passed: dfrtp_4's removal of RESET_B and its RESET_B pulse width, on both netlists. The other constraint arcs of the samples missed and are left out (section 4).

## 4. Constraint tables

Every constraint search takes the step count that its own window needs for a last bracket of at most `constraint.resolution` (1 ps): 10 to 14 steps at tt against the nine of before. Each table starts from five log-spaced slews on each axis (`grid.constraint_slew`) and gains the centre of every interval in which the off-grid gate misses, up to `constraint.points_max` slews an axis; a table that still misses has its arc left out of the Liberty, and the run report lists it with the worst error of four of its misses searched in full. The release specifications allow 12 slews. The two sample specifications allow 5, so the samples keep the start axis: on two cores a round of refinement of the sample does not fit in CI's 60 minutes (a scratch run of the working tree between `93868f9` and `177c2f5`, which refined the plain sample to 8 slews an axis on five workers and still searched every miss in full, spent 1,598 core-seconds on dfrtp_4 alone with its first round already in the cache, and still left out its setup, hold and recovery arcs, missing by 4.17, 4.13 and 8.13 ps against bounds of 3.22, 2.62 and 2.00 ps).

At five slews most constraint arcs of the sample miss the specification's bound of 5% or 2 ps between their points. Left out of the plain sample are dfrtp_4's setup and hold of D, its recovery of RESET_B and its CLK pulse width, dlxtp_1's setup and hold of D and its GATE pulse width, and dlclkp_1's setup and hold of GATE and its CLK pulse width; of the extracted dfrtp_4 the same four arcs. Each stands in `signoff/pending` with its measured error, from 3.31 ps against a bound of 2.46 ps (dlxtp_1's rise setup) to 24.04 ps against 5.67 ps (the extracted dfrtp_4's recovery). The sample Liberties keep dfrtp_4's removal of RESET_B and its RESET_B pulse width.

`make constraint-grid-study` (`sunode grid-study`) characterises the plain sample with the old 3-point axis and with the specification's five slews, both without refinement, and searches every gate point of every table in full. Its report, `reports/constraint_grid.md`, comes from the run at `177c2f5` on eight workers. On the 3-point axis 3 of 20 tables pass, with worst errors up to 23.7 ps; on five slews also 3 of 20, with worst errors of 5.0 to 10.9 ps in the setup and hold tables. The search runs of the sample's constraint tables grow from 2,645 to 6,448 transients, and deciding every gate point by three runs takes 846 and 2,844. The nine points of dfrtp_4 measured on the 3-point sample (the fall setup at CLK 1.0 and 1.5 ns and the rise hold along the CLK slew, D at 0.01 ns) are named in `specs/hd_sample.toml` and searched in full at every run of the study; the worst of them, the fall setup at CLK 1.0 ns, reads 12.68 ps on five slews against 3.20 ps direct.

## 5. Release library

`make release-plain-tt JOBS=6` characterises the six cells of the first release (`specs/hd_seq.toml`) at tt_025C_1v80 on decks reduced to depth 1, runs the full-deck twin of every delay and slew table point and of every constraint side state, and runs `signoff run signoff/hd_seq_plain.toml`. Its run report is `reports/hd_seq_tt_025C_1v80.md` and its sign-off summary `reports/hd_seq_plain_signoff.md`: SIGNOFF OPEN, with every arc of the six cells passing (133 of 133 items) and only the four other corners open, and a kit median error of 20.1% on delays and slews (limit 25%). All 1,597 gated twins of that report pass. The run at commit `8a17e0c` found every deck in the simulation cache of the depth study's runs at depth 1 and without reduction (commit `b9cc49b`, whose reduced decks are the same), so it ran no deck. Those runs took 5,748 and 6,535 core-seconds of ngspice on six workers, beside a CI run on the other two cores.

`make release-extracted-tt JOBS=6` does the same on sunode's own extraction of the six cells (`specs/hd_seq_extracted.toml`). Its run report is `reports/hd_seq_extracted_tt_025C_1v80.md` and its sign-off summary `reports/hd_seq_extracted_signoff.md`: SIGNOFF OPEN, every arc of the six cells passing (133 of 133 items), only the four other corners open, and a kit median error of 5.1% (limit 10%). All 1,597 gated twins of that report pass. The run at commit `8a17e0c` took 2,216 s on six workers, beside a CI run on the other two cores; the twins took 1,956 core-seconds of ngspice against 8,229 for the characterisation.

The release targets now also run `sunode offgrid` on their Liberty and write its report to `reports/hd_seq_offgrid.md` and `reports/hd_seq_extracted_offgrid.md`, and their specifications refine each constraint axis up to 12 slews; neither has been run with the finer searches, the refinement or the constraint gate, which are expected to take several hours on eight cores. The two release runs above predate the load at every cut, the decks' 17-digit values, the flip-flops' low clock pulse timed from the capturing edge, the third history of recovery and removal and the delay checks at cell centres over every side state (datasheet section 3), and have not been run again since. On the sample (`make sample JOBS=4` at `a810d8e`, committed in `635b65a`) those repairs moved dfrtp_4's low clock pulse at the smallest slew by 7.0% (plain) and 5.6% (extracted) and the pin capacitances by at most 1.75%, and left every delay and slew table as it was, so the release's low clock pulses and pin capacitances are expected to move when it is run again.

`make release-qcrit JOBS=8` writes the critical-charge reports of the six cells, on the kit netlists under `reports/qcrit/` and on sunode's extraction under `reports/qcrit/extracted/`, each with an SVG histogram of its reduced charges' errors beside it. Each search runs on the cell reduced for its storage net and output, every deck that cuts something is searched again on the whole cell, and every found charge is checked on the whole cell at 0.95 Q and 1.05 Q. The committed reports come from `make release-qcrit JOBS=6` at commit `ea5cf47` (cores 0 to 5, 136 s for the plain cells and 153 s for the extracted ones, every twin included), written again from the simulation cache, with no deck run, by the same target at the commit that adds them, after two changes of wording. Every found charge passed its full-netlist check and its injected-charge check, and every reduced charge lies within 2% of its twin: the largest difference is +0.418% on the plain edfxtp_1 (a_791_264# at 1, clock low, 25 C) and +0.093% on the extracted one. The reduction keeps the whole cell in every deck of dfrtp_4, dfstp_2 and dlclkp_1, and cuts 2 to 4 transistors in those of dlxtp_1, sdfxtp_1 and edfxtp_1, because the clocked preamble and the clock's move to the phase under test move every net of the storage loops.

The pulse now comes 10 us after the clock reaches the phase under test instead of 2 ns, because a net that floats in a held phase settles by leakage for microseconds (dlxtp_1's reports give the case), and ngspice now chooses its own step with breakpoints over the pulse. On the plain netlists this moved the committed charges by up to 5.1% (dfrtp_4's a_1108_47# at 0, clock high, 125 C: 133.12 to 139.89 fC). The reports under `reports/qcrit/extracted/` committed before were made from the kit netlist, because `sunode qcrit` read every cell from it whatever the specification's variant; on sunode's extraction the charges are 26% to 38% higher at their largest difference, and two cases at 125 C that flipped below 200 fC on the kit netlist are now driven.

## 6. Reduction

Every proof, table sweep, constraint and pulse-width search, pin-capacitance deck and critical-charge search runs on a copy of the cell reduced to what that deck measures: the cone of DCCCs back from the measured output, nets that never switch in the deck's stimulus tied to their rail, and `reduce.depth` levels of DCCCs kept beyond the cut (both specifications use depth 1), with the measured gate capacitance of the devices cut away left on each kept net that drives them, at every depth. The rules are given in `doc/datasheet.rst`, section 7, and `sunode arcs CELL --reduce` prints what each deck keeps. The reduced and full deck of each measurement are written under `build/SPEC/decks/`, so that either can be run by hand with `ngspice -b`.

Each characterisation runs a fixed set of full-deck twins: every proof, the smallest slew with the smallest load of every delay and slew table, the middle slews of the first side state of every constraint table and every pin capacitance. A reduced delay or slew more than 5% or 2 ps from its twin, whichever is larger, or a proof that disagrees, fails the characterisation and so CI. Constraint and capacitance differences are reported in the run report. A deck whose reduction changes nothing is written as the cell was read, so that its twin is the same deck and comes from the simulation cache.

`make reduction-study JOBS=6` (`sunode study`) characterises the six release cells, dfrbp_1 and dfxbp_1 (`specs/hd_study.toml`) on plain netlists at tt without reduction and at depths 0, 1 and 2, runs the twin of every delay and slew table point, and writes `reports/reduction.md` with SVG histograms of the errors under `reports/reduction/`. dfrbp_1 and dfxbp_1 are there because their Q decks cut the Q_N inverter away, so the load at the cut is tested on them; no timing deck of the six release cells reaches the cut. The study keeps its figures in `build/hd_study/reduction/study.toml`, from which `sunode study --render` writes the report again without running a deck. The committed report comes from `make reduction-study JOBS=4` at commit `a810d8e` on cores 4 to 7 (67 minutes), rendered again from the same figures by the generator of the next commit, whose design paragraph names the load at every cut. The table below gives its summed figures.

| Depth | Delay and slew points within 5% or 2 ps | Worst delay error        | Worst pin capacitance error | Core-seconds (8 cells) |
|-------|------------------------------------------|--------------------------|-----------------------------|------------------------|
| none  | -                                        | -                        | -                           | 3,551                  |
| 0     | 2,058 of 2,058                           | 1.64% (3.00 ps), dfrbp_1 | +24.74%, sdfxtp_1 SCE rise  | 3,338                  |
| 1     | 2,058 of 2,058                           | 1.22% (1.75 ps), dlxtp_1 | -1.15%, dfstp_2 SET_B fall  | 3,126                  |
| 2     | 2,058 of 2,058                           | 1.22% (1.75 ps), dlxtp_1 | -1.15%, dfstp_2 SET_B fall  | 2,984                  |

With the measured gates of the Q_N inverter at the cut, dfrbp_1's worst slew error at depth 1 is 0.81% (0.78 ps); without them its Q fall slew read 9.5% slow (`doc/datasheet.rst`, section 7). Depth 0 reads ten pin capacitances 13.7% to 24.7% high on RESET_B, SET_B, SCD and SCE, because each device's gate capacitance is measured with its drain swinging as at an inverter input, while most devices behind those pins sit in stacks whose inner drains swing little. Depth 1 keeps every pin capacitance within 1.15%, and the specifications use depth 1 for that reason, as the report's section 5 concludes from its own figures. The core-seconds do not measure the reduction alone: the unreduced pass and depth 0 ran beside other runs on the other four cores and depths 1 and 2 on a quieter machine, so dfrtp_4, whose timing decks are the same at every depth, took 424, 419, 386 and 380 core-seconds. Only dfrbp_1 and dfxbp_1 at depth 0 (1.30 and 1.22 times as fast) stand clear of that spread. The paper's gains of 1.14 to 16.6 times are for memories, whose arrays lie mostly outside each measurement's cone.
