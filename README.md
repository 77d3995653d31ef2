# sunode

sunode characterises sequential standard cells from their transistor netlists. It reads a cell's SPICE subcircuit, builds the MOS graph and its direct-current-connected components (DCCC) as defined in Tuning Methods for Characterizing Complicated Functionality Circuits, section 2, finds the storage loops, pins and timing arcs by switch-level behaviour, proves every arc in ngspice and writes NLDM Liberty. The method and the measured figures are given in `doc/datasheet.rst`, and the findings of the design reviews, with the tests that cover them, in `doc/design_review.rst`.

## 1. Commands

Two commands do all of the set-up. The first runs the main job, which characterises the sample specification `specs/hd_sample.toml` into `build/hd_sample/`, extracts dfrtp_4 with sunode's own Magic script and characterises it again from that netlist (`specs/hd_sample_extracted.toml`, into `build/hd_sample_extracted/`). The second runs the tests: unit tests, both characterisations with their full-deck twins gate, the off-grid gate on every table of both, dfrtp_4's critical charges against `reports/qcrit/`, both sign-offs with the four planted faults, and prints the open rows of `signoff/pending`.

```sh
make characterise
make test
```

The sample holds sky130_fd_sc_hd__dfrtp_4 (flip-flop with clear), __dlxtp_1 (transparent-high latch) and __dlclkp_1 (integrated clock gate) on the kit's SPICE netlists at tt_025C_1v80. The other subcommands and targets are listed below, the release targets with the worker counts of the runs in section 4.

| Command                                              | Does                                                                                   |
|------------------------------------------------------|----------------------------------------------------------------------------------------|
| `sunode arcs CELL`                                   | prints a cell's DCCCs, levels, broken feedback edges, loops, pins and arcs; no simulation |
| `sunode arcs CELL --reduce [--depth N]`              | also prints what each kind of deck keeps, ties and cuts at the reduction depth            |
| `sunode characterise --spec SPEC [--depth N \| --full] [--every-twin]` | characterises on decks reduced to `reduce.depth` (or N, or the full cell), with the fixed full-deck twins or every table twin |
| `sunode compare --spec specs/hd_seq.toml --write F`  | writes the arc-set findings against the kit Liberty, keeping the reasons already in F   |
| `sunode compare --check reports/arc_findings.md`     | fails on any finding that the committed report does not list, or lists and is gone       |
| `sunode extract --spec SPEC [CELL ...]`              | extracts cells from the kit's layout with Magic, capacitance only, into OUT/extract/    |
| `sunode offgrid --spec SPEC`                         | the off-grid gate: direct ngspice runs at interval centres and last intervals of every table, within 5% or 2 ps |
| `sunode qcrit --spec SPEC [CELL ...] --check DIR`    | measures the critical charge of every storage net and compares it with the committed reports |
| `make sample`                                        | refreshes the committed Liberty samples in `lib/` and their run reports in `reports/`   |
| `make release-plain-tt JOBS=6`                       | characterises the six release cells at tt and signs them off, outside CI               |
| `make release-extracted-tt JOBS=3`                   | the same on sunode's own extraction of the six cells                                   |
| `make release-qcrit JOBS=3`                          | writes the critical-charge reports of the six cells, plain and extracted               |
| `make reduction-study JOBS=6`                        | characterises the six cells with no reduction and at depths 0, 1 and 2 and writes `reports/reduction.md` |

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

The table below gives the steps of one timed run: `taskset -c 0,1 env -i HOME=/tmp/cihome2 PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin bash .ci/run` in a fresh clone with an empty `HOME` and an empty cache, at commit `408062e` of this repository, with both samples, the off-grid gate, the critical-charge check and the four planted faults, and with no other load on the machine. The whole run took 3,263 s (54.4 minutes) and ended with both sign-offs SIGNOFF PASS. The step times are those that cargo, sunode and `signoff` printed, and the unit tests take the rest of the whole run.

| Step                                                          | Minutes |
|---------------------------------------------------------------|---------|
| release build of the crate and its tests                      | 3.0     |
| unit and integration tests (ngspice tests within)             | 4.8     |
| characterisation of `specs/hd_sample.toml`                    | 16.9    |
| Magic extraction and characterisation of the extracted sample | 10.1    |
| off-grid gate on both samples                                 | 2.5     |
| critical charge of dfrtp_4 against `reports/qcrit/`           | 4.5     |
| `signoff run signoff/hd_sample_plain.toml`, four faults       | 12.2    |
| `signoff run signoff/hd_sample_extracted.toml`                | 0.4     |
| whole run                                                     | 54.4    |

An earlier run of the same steps at commit `edada09` took 36.2 minutes; in this run every step took about 1.5 times as long, the crate build (3.0 against 1.8 minutes) as much as the simulations. The deck changes do not explain it: the search deck of dlxtp_1's setup_falling rise table (D against GATE), written by the code at `20560b1` and at `f2311aa` and run with `ngspice -b` one after the other on one core of the same machine, took 42.8 s and 40.9 s, with the same printed values.

The off-grid gate prints the worst error of each table type. The figures below are those of `sunode offgrid` on the two samples, the plain one at commit `305010b` and the extracted one at `20560b1` (reports `reports/hd_sample_offgrid.md` and `reports/hd_sample_extracted_offgrid.md`); the bound is 5% or 2 ps, whichever is larger.

| Sample    | Type            | Worst table                   | Error            |
|-----------|-----------------|-------------------------------|------------------|
| plain     | cell_rise       | dlclkp_1 CLK to GCLK          | 5.17 ps (3.40%)  |
| plain     | cell_fall       | dlxtp_1 GATE to Q             | 4.79 ps (2.14%)  |
| plain     | rise_transition | dlclkp_1 CLK to GCLK          | 0.57 ps (1.69%)  |
| plain     | fall_transition | dfrtp_4 RESET_B to Q          | 4.54 ps (3.12%)  |
| extracted | cell_rise       | dfrtp_4 CLK to Q              | 7.39 ps (1.31%)  |
| extracted | cell_fall       | dfrtp_4 RESET_B to Q          | 15.58 ps (2.04%) |
| extracted | rise_transition | dfrtp_4 CLK to Q              | 0.45 ps (0.65%)  |
| extracted | fall_transition | dfrtp_4 RESET_B to Q          | 3.67 ps (3.34%)  |

## 4. Release library

`make release-plain-tt JOBS=6` characterises the six cells of the first release (`specs/hd_seq.toml`) at tt_025C_1v80 and runs `signoff run signoff/hd_seq_plain.toml`. Its run report is `reports/hd_seq_tt_025C_1v80.md` and its sign-off summary `reports/hd_seq_plain_signoff.md`: SIGNOFF OPEN, with every arc of the six cells passing and only the four other corners open, and a kit median error of 20.2% on delays and slews (limit 25%). The characterisation took 1,140 s on six workers.

`make release-extracted-tt JOBS=3` does the same on sunode's own extraction of the six cells (`specs/hd_seq_extracted.toml`). Its run report is `reports/hd_seq_extracted_tt_025C_1v80.md` and its sign-off summary `reports/hd_seq_extracted_signoff.md`: SIGNOFF OPEN, every arc of the six cells passing, only the four other corners open, and a kit median error of 5.1% (limit 10%). The characterisation took 2,134 s on three workers.

`make release-qcrit JOBS=3` writes the critical-charge reports of the six cells, on the kit netlists under `reports/qcrit/` and on sunode's extraction under `reports/qcrit/extracted/`. Every found charge passed its full-netlist check at 0.95 Q and 1.05 Q and its injected-charge check.

## 5. Reduction

Every proof, table sweep, constraint and pulse-width search and pin-capacitance deck runs on a copy of the cell reduced to what that deck measures: the cone of DCCCs back from the measured output, nets that never switch in the deck's stimulus tied to their rail, and `reduce.depth` levels of DCCCs kept beyond the cut (both specifications use depth 1). The rules are given in `doc/datasheet.rst`, section 7, and `sunode arcs CELL --reduce` prints what each deck keeps. The reduced and full deck of each measurement are written under `build/SPEC/decks/`, so that either can be run by hand with `ngspice -b`.

Each characterisation runs a fixed set of full-deck twins: every proof, the smallest slew with the smallest load of every delay and slew table, the middle slews of the first side state of every constraint table and every pin capacitance. A reduced delay or slew more than 5% or 2 ps from its twin, whichever is larger, or a proof that disagrees, fails the characterisation and so CI. Constraint and capacitance differences are reported in the run report. A deck whose reduction changes nothing is written as the cell was read, so that its twin is the same deck and comes from the simulation cache.

STUDY_PLACEHOLDER
