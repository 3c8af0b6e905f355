# runway-ibis

## 1. Design

runway-ibis is a regression bench for IBIS models of sky130_fd_io output pads.
A reliability engineer runs it to learn when a device-model file, an ngspice
option, the netlist or a corner changes how the pad behaves. At each corner it
loads the kit's device models and the pad's transistor netlist into one
libngspice session, measures the I-V tables, C_comp, the V-t tables and
[Ramp], writes one .ibs file for the corner set, and reads that file back
with its own parser. Every
figure after the write is computed from the parsed file. The parsed I-V
tables are then played back as behavioural sources into resistive loads and
set beside the transistor netlist's levels in the same loads. The
switching coefficients of each edge are solved from its two parsed waveform
tables, and the model is played back into the fixtures that made them.

The stages below run in order, each in a file of its own. src/flow/mod.rs
runs them for the main job and for the sign-off bench. Each ngspice session
runs in a worker process of its own, with one thread and its own run folder.

| stage | code | reads | writes |
|---|---|---|---|
| netlist | src/netlist/ | the kit's layout views through magic and decks/extract.tcl (extracted), or the kit's sky130_fd_io.spice (plain), the cell name | build/netlist/CELL.spice |
| session | src/project.rs, src/ngspice/ | corner, option set, netlist, decks/session.cir | vectors in build/cache, keyed by content |
| I-V rounds | src/flow/iv.rs | vectors, spec file | I-V sweeps on adaptive grids, C_comp, transistor DC levels |
| V-t runs and [Ramp] | src/flow/vt.rs, src/extract/restart.rs | vectors, spec file, the session's nets | fine parts, .ic restarts, settled runs, four waveform tables, [Ramp] |
| write | src/flow/build.rs, src/left_out.rs | tables of all corners, the spec file's [model] left_out | build/ibis/gpiov2.ibs, and build/ibis/complete/gpiov2.ibs when a column is left out |
| read back | src/flow/build.rs, src/figures.rs | the .ibs file | the parsed model and its figures |
| DC playback | src/flow/dc.rs | the parsed model, decks/playback.cir, the transistor levels | levels of each DC load |
| fixture playback | src/flow/playback.rs, src/playback/solve.rs, src/playback/compare.rs, src/plot.rs | the parsed model, decks/playback.cir, decks/playback_tran.ctl | Ku and Kd of each edge, each waveform table played back into its fixture, build/reports/fixture_CORNER_EDGE.svg |
| kit tables | src/flow/kit.rs, src/correlate/, src/measure.rs | the session at each kit corner of corners/sky130_kit.toml, decks/kit.ctl, each corner's Liberty file | delays and transitions against each corner's table, the kit gate of each column |
| report | src/report.rs | figures, levels, step times | build/reports/model.md |

The stage files call src/project.rs, which holds the project, its corner
runs and session decks, and the modules that hold no stage (src/extract/,
src/ibis/, src/ngspice/, src/playback/, src/correlate/, src/measure.rs,
src/config.rs, src/options.rs, src/loads.rs, src/kit_files.rs,
src/left_out.rs, src/gate_guard.rs, src/figures.rs and src/report.rs). No stage calls another stage or the
commands. The stages of the output stage, the load runs and the stage fit,
the [Driver Schedule], [Test Load] and [Test Data], the correlation into cap
and line loads, the baseline and drift, and the bench runner are not built
yet. signoff/pending lists each of them. The released two-waveform model
already misses the edge-rate bound of unseen loads in each of the three
classes at typ and max.

## 2. Cell under test

The cell under test is the output path of the GPIO pad in strong push-pull
mode (drive mode 110), extracted from the kit's layout. The layout names it
sky130_fd_io__gpio_opathv2, and the kit's netlist holds the same path as
sky130_fd_io__gpiov2_opath. The spec file's `source` chooses between the two,
and the extracted netlist is the default. The whole pad
sky130_fd_io__top_gpiov2 stops in ngspice with "could not find a valid
modelname" on sky130_fd_pr__esd_nfet_g5v0d10v5, which the kit's netlist
gives W = 5.4 um and the layout W = 5.57 um, both narrower than the smallest
bin of that model. Two tests keep loading the whole pad, one from each
source, and expect that failure, so a kit that fixes the bin makes them
fail. The input buffer, its ESD devices and the analog mux are left out, so
C_comp and the clamp currents lack their share of the pad's loading.

The two sources do not agree with the kit's own timing tables equally. The
plain netlist has no drain or source areas and no wiring, and against the
kit's table of the wrapped pad it is 11 to 85% fast (section 5.7). The
extracted netlist carries both, and its median error lies within the
specification's 10%. A model whose median misses its source's bound is not
written, so the plain source stands on signoff/pending with its measured
median.

## 3. Setting up and running

The bench needs Rust with cargo, libngspice 45, magic 8.3, the sky130A kit
under $PDK_ROOT, and `signoff`, the sign-off command of this machine. The
project has two sign-off configurations, signoff/gpio.toml for the model and
signoff/gpio_kit.toml for the kit's tables, and only a last line of
`SIGNOFF PASS` from `signoff run` on each is signed off.

The kit's files are read from $PDK_ROOT/$PDK. PDK may be left unset, and the
spec file's kit sky130 then means $PDK_ROOT/sky130A. A set PDK is used as
given. When PDK_ROOT is unset, or the kit folder or one of its files is
missing, the bench stops and names the path it looked for. A spec file whose
kit the bench does not serve stops the run before any simulation.

Two commands set up a fresh machine. The first runs the main job on the
embedded default (corners/sky130.toml, specs/sky130_gpiov2.toml and
options/default.toml) and writes build/ibis/gpiov2.ibs and
build/reports/model.md.

    cargo run --release -- run

The second passes the tests: the cargo tests, the main job and the sign-off
run. It prints signoff/pending and fails when an accuracy gate stands on it.

    bash scripts/check

`runway-ibis run` takes `--corners`, `--spec`, `--options` and `--out` to run
another corner file, spec file or option set into another folder, which then
holds its own simulation cache, and `--source plain` to run the kit's
netlist in place of the extracted one. While a run works, stderr gets a line as each
analysis of each corner starts and ends, with its seconds and whether the
cache served it; on a terminal each running session shows a spinner
instead. The report goes to stdout.
`runway-ibis --help` lists the commands, and `runway-ibis run --help` lists
the flags of a run with their defaults. `runway-ibis simulator` prints the
libngspice that the loader gives a worker and the version it reports, which
scripts/check prints first and the model report names. The `model`, `fixture` and `kit` commands are
the sign-off benches and run only under `signoff`, which sets their
SIGNOFF_* variables. `runway-ibis netlist --source extracted CELL OUT`
writes one cell's netlist by either source. `runway-ibis gate-guard` is the
accuracy-gate check of scripts/check (section 6).

The kit's Liberty file is read with the crate liberty-parse 0.1.0.
liberty-db 0.17.5 was tried first. It cannot read a when condition that
names a bus bit such as DM[2], and it then merges the timing groups that
differ only in their when, so of the eight OUT to PAD arcs of pin PAD only
the first came through.

The command ends with one of three exit statuses.

| status | meaning |
|---|---|
| 0 | success, or `--help` and `--version` |
| 1 | a failed run, with the reason on stderr after `runway-ibis:` |
| 2 | a usage error, such as an unknown flag or a missing argument |

## 4. Method

The netlist step extracts the cell from the kit's layout views
(libs.ref/sky130_fd_io/mag) with magic in batch mode, the kit's magicrc and
decks/extract.tcl. The extraction is flat, with device areas and
perimeters, wiring capacitance and parallel devices of equal width and
length merged into one card with a multiplier. Magic writes its elements in
another order on every run, and its capacitance sums differ in the seventh
digit, so the written netlist is canonical. Elements are sorted and
renumbered, each capacitor's nets are put in name order and its value is
written to four digits, and capacitors of 0 F are dropped. A value within
that jitter of a rounding edge can still flip, which the test of two
extractions would show. Every net that touches only capacitors gets a
1e12 ohm resistor to ground, because without that path the operating point
at the pad's extremes fails gmin and source stepping. Magic's own netlist
is kept in the cache under a key over the cell, magic's version, the script
and the contents of the magicrc, of the technology file and Tcl script that
it loads, and of every layout file of the cell's hierarchy, so a kit
extracts once per folder. A run fails when magic's log names a layout file
outside the key.

The cell's layout leaves the output drivers' pieces of PAD, VCC_IO and
VGND_IO and one DM_H[1] input of the drive-mode decoder apart, and the
pad's parent joins them by metal. Magic joins them here by their labels, so
an extraction of the cell alone that keeps same-named labels apart gives an
undriven pad and a floating decoder input.

The session deck joins the cell by port name through the spec file's
[ports] table, because the two sources order their ports differently and
the extracted cell has one more, VSSIO_AMX, tied to ground. A port without
a session net fails by name.

Each I-V table has an adaptive grid of its own on its own axis, from
-vdd(max) to 2 vdd(max) at the widest, and every corner simulates the same
axis points of it, so the three columns share their voltages. The driver is
low, high or three-stated, and currents are positive into the buffer.
[Pulldown] and [Pullup] are the low and high currents less the three-stated
current, so their grids simulate two states, and the clamp tables' grids only
the three-stated one. [GND Clamp] runs from -vdd(max) to the lowest vdd of
the set, so no column counts the upper clamp's current that [POWER Clamp]
holds. [Pullup] and [POWER Clamp] are tabulated against vdd minus the pad
voltage.

The spec file's [sweep] table sets the grid. A grid starts from base_step
with the midpoint of every interval. After each round of simulations at all
three corners, an interval is split where its midpoint leaves the straight
line between its ends by more than the row tolerance at any corner, or where
its ends differ by more than split_jump_share of clamp_step. Splitting stops
at finest_step, and an interval that narrow whose ends still jump is swept
again at its width over refine_factor, at most refine_limit times. The
points of one round become as few DC sweeps as possible, one for each run of
equal spacing.

Rows are simulated grid points. They are chosen so that neighbouring rows
differ by at most clamp_step and straight lines between rows stay within
row_fit_share of the row tolerance at every grid point, which leaves the
rest of the tolerance for the curve between grid points. Every table keeps a
row at 0 V of its own axis, the pad at ground for [Pulldown] and
[GND Clamp] and at vdd for [Pullup] and [POWER Clamp]. The grid asks for
that point at every corner, and a table that lacks it fails by name. A
driver at rest sits there, and without the row the straight line between
its neighbours gave about -100 uA and +88 uA at 0 V at typ, so the played
model into an open pad sat 0.43 to 3.84 mV off its rail (section 5.10). A table that needs
more rows than the specification's 100 for that rule fails by name with the
count it needs; the rule is never widened to fit. C_comp is the imaginary part of
the pad admittance over 2 pi f with the driver three-stated, at vdd/2, and
the file's [Notes] give its values at 0 and vdd.

Each corner runs six transients in its session, all with OUT stepped from
one level to the other in the spec file's edge_time at time zero. Four feed
the waveform tables, rising and falling into the fixture of the spec file's
[fixture] table (R_fixture 50 ohm, C_fixture 5 pF, L_fixture 0) ending at
ground (fixture A) and at VDDIO (fixture B), from decks/vt.ctl. Two feed
[Ramp], rising into R_load to ground and falling into R_load to VDDIO, from
decks/ramp.ctl. Each run first solves the operating points of its start
and final input states into the same load.

The option set's tmax governs only the edge. The fine part of a run runs at
tmax until an ngspice breakpoint finds the pad past 80% of its swing toward
the final level, and then for edge_margin more, so every 20%, 50% and 80%
crossing lies in it. The pad's last few percent settle with a time constant
of 20 to 50 ns, and that tail is carried by continuations at the option
set's tail_tmax. A continuation restarts the run as SPICE restarts a
transient. Its restart point is the fine part's accepted point nearest
seam_overlap (0.5 ns) before the fine part's end, which lies past the 80%
crossing since seam_overlap is shorter than edge_margin. The voltage of
every net at that point is written as an .ic line, the session deck with
those lines is loaded in a worker of its own, and a transient with OUT at
its final level runs on, its times shifted by the restart point's time.
ngspice solves the first point with those nets held and the devices'
internal body nodes free, so that point matches by construction and proves
nothing. The continuation's samples inside the overlap are compared with the
fine part's trace there instead, and the worst difference, the seam, must
stay within seam_share of settle_tolerance, or the run fails by name with
both values. A fine part's or continuation's cache entry keeps the node
voltages of its restart point, read from its saved vectors at that index.

The held nets are the session circuit's own, read from the deck, the cell
netlist with its .include files in place and the loads, and named as ngspice
names them inside subcircuits. A netlist that does not define the cell fails
by name.
Magic names unlabelled nets like a_27_47#, so no name is left out for the
characters it holds. Two kinds of net are left to the solver, because holding
them would leave an element's own current in no equation. These are the net
that each voltage source drives and the far end of the lossless line, which
shorts to its near end at DC. A closed line or inductor keeps history that
node voltages do not carry, so a restart with such a load is refused by
name.

A run has settled when its last sample lies within settle_tolerance of the
operating point of its final state. The first continuation runs to
probe_stop. One that falls short sets the next stop from its own tail: the
time constant from its errors at the half and the end, the time to reach the
tolerance, stop_margin on top and rounded up to stop_quantum. The run is
continued from its own restart point with the same overlap, and after that
the stop doubles, at most doubling_limit times. A run still short fails by
name with its error.

A waveform table holds the three corners on one time column, which runs to
the latest corner's stop. A corner that settled earlier is continued by one
more restart to that stop, so every column holds simulated values up to the
last row. That continuation is judged like any other, and must reach the
stop and still lie within settle_tolerance of its level there, or the run
fails by name. Rows are chosen from the union of the corners' simulated times so
that straight lines between rows stay within row_error_share of each
corner's own swing at every simulated time. dV/dt_r and dV/dt_f are 0.6 of
the own swing over the time from its 20% to its 80% crossing. Every
threshold is a share of the waveform's own swing, from its first sample to
its last, because into 50 ohm the pad settles at 36% of vdd rising at min.

The last row of each waveform table must meet the intersection of the parsed
I-V tables (pullup or pulldown with both clamps) with the fixture's load
line within 1% of vdd. The model bench solves that intersection from the
parsed file and prints the worst error as a share of vdd.

The parsed tables of each column drive the light circuit decks/playback.cir,
which holds no device models. Each table is an ngspice B-source whose pwl()
reads [Pulldown] and [GND Clamp] against the pad and [Pullup] and
[POWER Clamp] against VDDIO minus the pad, holding its end values beyond its
range as the parser's lookup does. Ku and Kd scale the pullup and the
pulldown, and C_comp is a capacitor. decks/loads.cir holds the switched
loads of both the session and the playback circuit. At DC each corner drives
every resistor of the spec file's [dc_playback] table to ground and to
VDDIO, driven low and driven high, and every level is solved three ways. The transistor
session and the playback circuit each give an operating point, and the
bench intersects the parsed tables with the load line itself. The error of
a load is the playback level less the transistor level, and the spec file's
level_bound bounds it.

The V-t part of the playback driver solves each edge's switching
coefficients from the edge's two parsed waveform tables, V1 into fixture A
and V2 into fixture B. At each point of one time axis, for each fixture,
Ku Ipu(V) + Kd Ipd(V) = -Ifix - Iclamp(V) - C_comp dV/dt, with currents
into the buffer positive. Ifix = (V - V_fixture) / R_fixture + C_fixture
dV/dt is the current that leaves the pad into the fixture, and Iclamp sums
both clamp tables. Every number comes from the parsed file. The axis holds
every row of both tables and, over the edge, steps of the spec file's
solve_step of 2 ps up to edge_margin past the later of the two 80%
crossings. The waveforms are straight between their rows, and each slope is
the central difference on the axis. A point whose 2 by 2 system is singular,
or whose condition number passes condition_limit (100), fails the solve by
edge, corner and time, and is never divided through. A table that is
missing, holds NA in the column, does not start at the stimulus or ends
inside the edge fails the solve by its run's name.

The playback circuit holds Ku and Kd of both edges as sources. A stimulus
source, the logic image of OUT, selects the rising pair above one half and
the falling pair below it. The pair of the run's edge is a pwl() over the
solved points from the stimulus edge on, written with every digit, and the
other pair holds the state before that edge as the I-V tables define it,
Ku = 0 and Kd = 1 before a rising edge. The run therefore starts from the
I-V tables' own operating point, not from the waveform table's first row.
Fixture playback drives each column's model into fixtures A and B from
decks/playback_tran.ctl, with the stimulus edge of the V-t runs, at tmax, to
the end of the table it is compared with.

One routine compares a played-back waveform with its reference. It gives
the worst voltage difference over the run, the settled difference, and the
first crossings after the stimulus of 20%, 50% and 80% of the reference's
swing, both waveforms at the reference's absolute levels. The spec file's
[correlation] table bounds a level at 20 mV and a crossing at 5% of the
reference's time from the stimulus or 2 ps, whichever is larger. A crossing
that the model never makes counts to the end of its run, a lower bound of
its error, and a run that ends before its reference fails. The main job
plots each corner's and edge's two tables with their played-back runs, and
Ku and Kd below them, over the fine stretch of the solve, in SVG files
beside build/reports/model.md.

The kit bench compares OUT to PAD with the kit's Liberty tables of the
wrapped pad at the kit's own corners, which corners/sky130_kit.toml holds.
The table below gives each corner with its library, named in the spec
file's [kit] table, and the model column that the same process models build.

| kit corner | process | VDDIO V | vccd V | temp C | library | column |
|---|---|---|---|---|---|---|
| tt | tt | 3.30 | 1.80 | 25 | sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30 | typ |
| ss | ss | 3.00 | 1.60 | 100 | sky130_ef_io__gpiov2_pad_wrapped_ss_ss_100C_1v60_3v00 | min |
| ff | ff | 5.50 | 1.95 | -40 | sky130_ef_io__gpiov2_pad_wrapped_ff_ff_n40C_1v95_5v50 | max |

The tt corner is typ's own, while ss and ff differ from min and max in
temperature and supplies. The bench refuses a library whose nom_temperature
or whose VDDIO and VCCD in its voltage_map differ from the corner it is
compared at. The spec file's [kit.voltage_map] names the supply of each
corner level, and a spec file that maps vdd or vccd to no supply or to two
is refused, so that neither level goes unchecked. No IBIS model is built at
a kit corner. The bench takes the combinational arc of pin PAD from OUT
whose when condition is the bench's drive mode
(!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW). Each run, from
decks/kit.ctl, ramps OUT over the table's first input transition into a
capacitor at the pad equal to an index_2 point less the PAD pin
capacitance, for every point whose capacitor lies within the spec file's
load_limit of 100 pF, and both edges. Each corner's table adds its own pin
capacitance to the same capacitors, from 0.01 pF to 89.19 pF, and its last
point of 550 pF lies past the limit. The library states its transitions
from 20% to 80%, so an input transition of 0.01 ns is a straight ramp of
0.01/0.6 ns. A run stops edge_margin after the pad passes its far slew
threshold. The delay runs from OUT's 50% crossing to the pad's 50% of
VDDIO, and the transition from 20% to 80% of VDDIO, as the library's
threshold attributes state. Every load sits on the table's grid, so no
table value is interpolated. The median of the absolute errors of
cell_rise, cell_fall, rise_transition and fall_transition may reach 10% for
an extracted netlist and 25% for a plain one, at every kit corner. The main
job runs the 36 comparisons beside its extraction.

A column whose corner misses a gate of the model is left out of the
released file. The kit median is such a gate, judged for the column of its
kit corner's process. The spec file's [model] left_out names each left-out
column with its gate, the measured figure and the run, and it is the one
place that decides. The writer then writes that column NA wherever the IBIS
specification allows it, in C_comp, both ranges, every I-V and waveform
row, [Ramp] and the package, and leaves out the table's V_fixture_min or
V_fixture_max. The typ column cannot be left out. The column is still
built and simulated, and the complete file with every column, in
build/ibis/complete/, is read back for its figures, so its invariants stay
gated. The main job fails when a written column misses a gate, and when a
left-out column meets every gate it was left out for, so that it is written
again. It also fails when the figure that an entry lists differs from the
one the run measured by more than a hundredth, the last digit that the
reports print, and names both, so the entry and its pending row are brought
up to date from the run. The released file's [Notes] name each left-out
column and its gate and hold none of its numbers. The writer reads the
notes back for the column's supply, temperature and C_comp values, each at
the digits it is printed with, and fails on any it finds.

The cache key is a SHA-256 over the flattened session deck, the option
set's start-up lines and .options card, the run folder's .spiceinit,
ngspice's spinit, the version string, the alter state, the analysis line,
the saved vectors, a fine part's breakpoint, and the nets whose last
voltages a V-t part keeps. The step limits enter only through the analysis
lines that use them, so a changed tail_tmax misses the cache for the
continuations alone. A fine part's entry keeps the voltages of its held
nets, so a continuation is rebuilt from the cache without simulating the fine
part again. A copy of the project in another folder hits the cache, and so
do the signoff benches, whose headers flatten to the same text as the
project's own.

## 5. Measured figures

Sections 5.1 to 5.4 were measured on the plain netlist, before the
extracted netlist became the default, and each names its commit. Section
5.7 gives the extracted netlist's own figures.

### 5.1 I-V grid

The adaptive grid replaced one dense sweep of 1,081 points a state and
corner, 10 mV apart. Two cold runs of `runway-ibis run` of each commit were
timed as whole processes in turn, on six cores of this machine while the CI
run of commit c080dce held the other two. Commit 66dd9a2 sweeps densely, and
commit c080dce is the first with the adaptive grid. Each run started from an
empty build folder, so the cache served nothing. Sweep seconds are the sums
of the I-V analyses in each run's build/reports/model.md, from the last run
of each commit.

| figure | 66dd9a2, dense | c080dce, adaptive |
|---|---|---|
| currents solved at typ, min, max | 3,243 each | 766, 762, 753 |
| I-V sweep seconds at typ | 353.1 | 95.0 |
| I-V sweep seconds at min | 330.0 | 81.8 |
| I-V sweep seconds at max | 412.4 | 98.1 |
| whole run, wall seconds, median | 436.7 | 130.6 |
| whole run, CPU seconds, median | 1,150.7 | 327.7 |

The adaptive grid solves 23.2% to 23.6% of the dense currents, and the
whole run takes 0.30 of the dense run's wall time and 0.28 of its CPU time,
pair by pair at the median. A point costs about the same in both, 0.10 to
0.13 s, since ngspice's HSPICE compatibility mode, which the kit's start-up
file selects, solves every DC sweep point from a cold start.

`cargo run --release --example grid_study` on commit c080dce swept every
corner densely beside the adaptive extraction and compared the two. Every
dense point within a table's range was checked, 3,124 a corner over the
four tables, which includes every row of the dense model. Errors are shares
of the row tolerance at the dense point. The grid error is the straight
line between the adaptive grid's own points, and the table error is the
written three-corner table.

| corner | worst grid error | worst table error | dense points past the tolerance |
|---|---|---|---|
| typ | 0.322 | 0.977 | 0 |
| min | 0.473 | 0.896 | 0 |
| max | 0.635 | 0.925 | 0 |

The written tables have 30 rows of [Pulldown], 29 of [Pullup], 89 of
[GND Clamp] and 56 of [POWER Clamp].

### 5.2 Model figures

The last cold run of commit c080dce above gave these figures, each taken from
the parsed file. Its cache held 0.1 MB after it.

| figure | typ | min | max |
|---|---|---|---|
| rows of the largest I-V table | 89 | 89 | 89 |
| worst step between rows, mA | 74.84 | 74.84 | 74.84 |
| read-back error against the sweep, ppm | 0.45 | 0.43 | 0.47 |
| clamp sum error, row tolerances | 0.88 | 0.90 | 0.83 |
| C_comp at vdd/2, pF | 0.221 | 0.220 | 0.224 |
| C_comp at 0 V, pF | 0.246 | 0.290 | 0.237 |
| C_comp at vdd, pF | 0.250 | 0.309 | 0.242 |
| worst DC level error, mV | 6.13 | 5.65 | 11.33 |
| load of the worst error | low_25ohm_to_vddio | high_100ohm_to_gnd | low_25ohm_to_vddio |
| worst error over level_bound | 0.31 | 0.28 | 0.57 |
| loads past level_bound | 0 | 0 | 0 |
| playback against the load-line solve, mV | 0.000 | 0.000 | 0.000 |

Each DC error is the playback level less the transistor level. At max the
pulldown into 25 ohm to VDDIO settles at 1.318 V in the transistors and
11.3 mV higher in the playback, against 8.2 mV with the dense tables of
commit a75dc01. The pulldown sinks 91 mA there, so one row tolerance is
0.91 mA, and with the driver in saturation that current moves the level by
up to 23 mV through 25 ohm, more than level_bound. The row tolerance, not
the grid, sets this figure, and the 0.2 mA floor alone would allow 5 mV.

### 5.3 V-t runs

The main job of commit 04864a2 ran cold into a folder of its own on eight
cores of this machine, with nothing else running. It took 108.1 s of wall
time and 604 CPU-seconds, with the I-V rounds and the transients side by
side. The main job of commit 4f4f3a6, the last before the restart, ran the
same way and took 339.6 s and 1,962 CPU-seconds, while a few short ngspice
runs and cargo builds of this change held one or two more cores for part of
that time. Its runs each began with a
45 ns probe at tmax 10 ps and ran again from time zero to the stop that the
probe's tail set. The table gives the worker-seconds of each corner's
transients in both runs. The figures of 04864a2 are the fine parts and
continuations, each worker's deck load included, and leave out the 5.8 s of
the level operating points.

| corner | 4f4f3a6, s | 04864a2, s | fine points | continuation points |
|---|---|---|---|---|
| typ | 514.6 | 133.7 | 4,061 | 9,394 |
| min | 799.0 | 151.7 | 7,941 | 11,273 |
| max | 443.6 | 106.4 | 4,050 | 8,293 |

The next table gives each run of 04864a2, from build/reports/model.md: where
its fine part ends, the stop of each continuation (all at 100 ps), the
points of each part and the last sample against the operating point of its
final state. Every seam was below 0.01 uV, because the seam then compared
only a continuation's first point, which .ic holds. Rising into fixture A and falling into
fixture B end at 250 ns and 300 ns at every corner, the latest stop of
their tables.

| corner | run | fine part ends, ns | continuation stops, ns | points of each part | last sample off, mV |
|---|---|---|---|---|---|
| typ | rising into fixture A | 6.534 | 45, 140, 250 | 666, 400, 966, 1,116 | 0.069 |
| typ | falling into fixture A | 3.324 | 45 | 347, 433 | 0.017 |
| typ | rising into fixture B | 3.384 | 45 | 351, 432 | 0.020 |
| typ | falling into fixture B | 10.323 | 45, 180, 300 | 1,047, 363, 1,366, 1,216 | 0.048 |
| typ | [Ramp] rising | 6.114 | 45, 140 | 624, 405, 966 | 0.517 |
| typ | [Ramp] falling | 10.113 | 45, 180 | 1,026, 365, 1,366 | 1.329 |
| min | rising into fixture A | 10.045 | 45, 250 | 1,017, 365, 2,066 | 0.513 |
| min | falling into fixture A | 3.682 | 45 | 381, 429 | 0.023 |
| min | rising into fixture B | 3.765 | 45 | 389, 428 | 0.026 |
| min | falling into fixture B | 26.022 | 45, 300 | 2,615, 206, 2,566 | 1.401 |
| min | [Ramp] rising | 9.525 | 45, 250 | 965, 371, 2,066 | 0.506 |
| min | [Ramp] falling | 25.612 | 45, 300 | 2,574, 210, 2,566 | 1.386 |
| max | rising into fixture A | 9.674 | 45, 90, 250 | 980, 369, 466, 1,616 | 0.033 |
| max | falling into fixture A | 3.113 | 45 | 325, 435 | 0.013 |
| max | rising into fixture B | 3.155 | 45 | 328, 434 | 0.012 |
| max | falling into fixture B | 7.432 | 45, 120, 300 | 757, 391, 766, 1,816 | 0.002 |
| max | [Ramp] rising | 9.104 | 45, 90 | 923, 375, 466 | 0.607 |
| max | [Ramp] falling | 7.232 | 45, 120 | 737, 393, 766 | 1.022 |

The stops that the tails set are those of 4f4f3a6. The test
restart_meets_a_single_run_typ_falling_into_fixture_b in tests/model.rs
simulates typ falling into fixture B once whole at tmax 10 ps to its
180 ns stop and compares it with the fine part and continuations at every
continuation point. In the test run of 04864a2 the largest difference was
61.93 uV, at 24.40 ns, against the test's bound of 0.1 mV.

Since commit ea5e01f a continuation overlaps its predecessor by
seam_overlap, and its seam is its worst difference from the predecessor's
trace over that overlap (section 4). The main job of that commit, on the
extracted netlist and eight cores, gave the worst seams below against their
bound of 100 uV. The first seam joins the fine part, which ends 2 ns after
the 80% crossing, so the pad is still moving there. Later seams join two
continuations on the slow tail.

| corner | worst first seam, uV | its run | worst later seam, uV | its run |
|---|---|---|---|---|
| typ | 46.32 | falling into fixture A | 0.38 | [Ramp] rising |
| min | 31.95 | rising into fixture B | 0.31 | [Ramp] rising |
| max | 29.40 | rising into fixture B | 0.54 | [Ramp] rising |

The same run of 04864a2 gave these figures from the parsed file. The
load-line error is the last row of each waveform table less the intersection
of the parsed I-V tables with the fixture's load line.

| figure | typ | min | max |
|---|---|---|---|
| worst load-line error, share of vdd | 0.00162 | 0.00206 | 0.00113 |
| load-line error rising into fixture A, mV | 5.36 | 6.18 | 3.73 |
| load-line error falling into fixture B, mV | -3.21 | -4.35 | -4.07 |
| rows of the largest waveform table | 47 | 47 | 47 |
| worst row error over its bound | 0.998 | 0.999 | 0.998 |
| 50% crossing rising into fixture A, ns | 2.923 | 4.254 | 2.207 |
| 50% crossing falling into fixture B, ns | 5.709 | 9.043 | 3.854 |
| dV/dt_r, V/ns | 0.489 | 0.155 | 0.223 |
| dV/dt_f, V/ns | 0.276 | 0.060 | 0.530 |

Every table fits in 47 rows, so the file stays at [IBIS Ver] 2.1. The row
selection uses all but a thousandth of the row error, which is why the worst
ratio sits just under 1. The cache held 1.8 MB after the run. At typ and max
the load-line errors of the two slow tables grew against 4f4f3a6 (4.89 and
-1.91 mV at typ), because those columns now run on to 250 and 300 ns and
end within 0.07 mV of their levels where they ended 0.5 to 1.3 mV short
before. The errors left are the I-V tables' own against the transistor
level.

### 5.4 Transient step

examples/tmax_study.rs runs each corner's six transients over the 45 ns
probe window at tmax of 40, 20, 10, 5 and 2.5 ps, and compares each value
with its half. The thresholds are 20%, 50% and 80% of the own swing, from
the first sample to the operating point of the final state, and the level is
the last sample at 45 ns. The criterion is that halving moves no crossing by
more than 0.5 ps and no level by more than 0.5 mV. The study was run on
commit e788a3e with eight workers, and the 10 ps runs came from the cache of
the main job before it. The table gives the worst move at each corner over
all six runs.

| corner | tmax, ps | 20%, ps | 50%, ps | 80%, ps | level, mV |
|---|---|---|---|---|---|
| typ | 40 | 9.55 | 7.69 | 31.22 | 0.264 |
| typ | 20 | 3.14 | 3.85 | 10.86 | 0.125 |
| typ | 10 | 1.16 | 1.30 | 3.04 | 0.039 |
| typ | 5 | 0.17 | 0.21 | 0.88 | 0.009 |
| min | 40 | 4.77 | 7.85 | 90.83 | 0.452 |
| min | 20 | 3.06 | 3.39 | 31.67 | 0.185 |
| min | 10 | 0.88 | 1.01 | 7.30 | 0.043 |
| min | 5 | 0.08 | 0.14 | 4.06 | 0.024 |
| max | 40 | 5.45 | 4.49 | 56.49 | 0.431 |
| max | 20 | 3.50 | 4.41 | 16.70 | 0.035 |
| max | 10 | 2.10 | 1.76 | 3.61 | 0.025 |
| max | 5 | 0.37 | 0.42 | 1.01 | 0.006 |

Levels meet the criterion at every candidate, and the 20% and 50% crossings
meet it from 5 ps down. The 80% crossings do not meet it at any candidate.
They lie on the slow tail, where the waveform moves so little that half a
picosecond there is a few microvolts of the waveform. The worst at 10 ps,
7.30 ps, is the falling [Ramp] run at min. A rerun of the study's min
corner at 10 and 5 ps on the same commit gave the same four figures and
named that run.

The cost decided between 10 and 5 ps. The transients of the 5 ps study runs
took 1,113.7 s over all corners and those at 2.5 ps 2,135.2 s, so each
halving doubled the V-t cost while every run was simulated at tmax. The main
job of commit 2ecfb1a, with the 5 ps option set, spent 5,180 worker-seconds
in transients, and CI on two cores at that commit was stopped after
38 minutes 25 s with the model tests still running the typ and max
transients. options/default.toml therefore keeps 10 ps, and the unmet
crossings stand on signoff/pending as runway-ibis:tmax_convergence. Since
commit 04864a2 tmax governs only the fine parts, which took 124.6 of the
391.8 transient worker-seconds of its cold main job (section 5.3), so
halving tmax now doubles only that share. On the extracted netlist the fine
parts and the kit runs, the two that run at tmax, cost about 550
worker-seconds a pass (section 5.7), which 5 ps would double while its 80%
crossings still missed, so options/default.toml keeps 10 ps.

The tail step was studied the same way. `cargo run --release --example
tmax_study -- tail` on commit 04864a2 settled every run of every corner at
tail_tmax 100 ps and at 50 ps. The fine parts are the same in both, and the
100 ps runs came from the cache of the tests before it. For each corner the
table gives the worst move of the level at the end of the shorter run, and
the worst difference at any continuation point, over all six runs. The
study's level criterion is 0.5 mV.

| corner | tail_tmax, ps | worst level move, mV | worst difference after the edge, mV | run of the worst | within |
|---|---|---|---|---|---|
| typ | 100 | 0.0002 | 0.0263 | [Ramp] falling | yes |
| min | 100 | 0.0002 | 0.0146 | rising into fixture B | yes |
| max | 100 | 0.0001 | 0.0240 | falling into fixture B | yes |

The continuations at 50 ps took 471.0 worker-seconds over all corners, and
those at 100 ps 267.2 in the cold main job of section 5.3, so
options/default.toml keeps 100 ps.

### 5.5 Continuous integration

The CI run of .ci/run on a fresh clone of commit 6ae0133, held to two cores
(taskset -c 0,1) with an empty HOME, took 883 s, cargo's first build
included, and ended with SIGNOFF PASS on signoff/gpio.toml and on
signoff/gpio_kit.toml after 287 tests. It is the first CI run with the kit's
three corners. The table gives its longest steps.

| step | seconds |
|---|---|
| cargo build of the crate | 45.0 |
| cargo build of the tests and the examples | 20.9 |
| model tests, with every corner extracted, the dense sweep at max and the restart's single run | 518.3 |
| extraction tests, with magic on the output path twice and on the whole pad once, and the operating point at -3.6 V | 140.8 |
| main job, with the 36 kit runs of the extracted netlist and everything else from the cache | 80.7 |
| signoff/gpio.toml, the `model` bench from the cache and the two faults with their copies' builds | 51 |
| signoff/gpio_kit.toml, the `kit` bench with the 12 plain runs at tt | 16 |

The model tests cost the most, and within them the dense sweep at max, the
largest single simulation of section 5.6's count. The main job's kit runs
took 50.5, 61.1 and 44.0 worker-seconds at tt, ss and ff. signoff's faults
caught pulldown_scaled by dc_level at 89.91 against at most 1 at min, and
min_cut by vt_load_line at 0.0934 of vdd against at most 0.01 at min, the
column left out of the released file.

The same CI of commit 704813d, the first with the fixture playback, took
1,034 s after 310 tests and ended with SIGNOFF PASS on both configurations.
Its model tests took 546.6 s, the extraction tests 184.5 s and the played-back
edges of tests/playback_vt.rs 27.7 s, and signoff's faults check with its
three copies 85 s.

The same CI of commit a05485d, with the row at 0 V, the `fixture` bench and
the gate guard as a command, took 762 s after 339 tests and ended with
SIGNOFF PASS on both configurations. Its model tests took 351.7 s and the
extraction tests 114.7 s, and signoff's faults check took 94 s with the
three copies' builds. Its other six cores ran one short build and one test
file of the same session meanwhile. On all eight cores a fresh clone of
commit 0e946b2 took 408 s.

The same CI of commit ce7bffe, with the kit at typ alone, took 924 s. The
first CI with the extracted netlist, of commit 23022d7, took 32 minutes
15 s. On the plain netlist that of commit 50f754e took 14 minutes 34 s,
before the restart that of commit 2f38eca 30 minutes 43 s, and before the
V-t runs that of commit c080dce 10 minutes 50 s.

### 5.6 Budget

CI must end within 60 minutes on two cores, 120 CPU-minutes. The budget
counts the simulations of a CI run as DC points, time steps, deck loads and
magic runs, and prices them at the extracted netlist's costs from the cold
main job of commit b3dcfba (section 5.7): 0.312 s a DC point, 18.4 ms a step
of a fine part, 14.5 ms a step of a continuation, 30.6 ms a step of a kit
run, 5.8 s a deck load and 104.5 s an extraction of the output path. These
costs overstate CPU by about a quarter (section 5.7), so the count is an
upper bound. The
whole pad's extraction took 221 s here. The plain kit runs are priced at
the 65.8 s that the `kit` bench of the CI run of 23022d7 spent on them. The cargo tests simulate the first seven rows,
and the main job and signoff's `model` bench take them from the cache. The
last three rows are parts not built yet, counted from the runs they will
make.

| simulation | run by | count | CPU-seconds |
|---|---|---|---|
| I-V grids, three corners | model tests | 2,257 DC points | 704 |
| V-t and [Ramp] fine parts, three corners | model tests | 17,093 steps, 3 loads | 332 |
| V-t and [Ramp] continuations, three corners | model tests | 38,953 steps, 40 loads | 797 |
| dense sweep at max | grid test | 3,243 DC points | 1,012 |
| restart's single run, typ falling into fixture B | restart test | 20,014 steps | 368 |
| magic, output path twice and whole pad once | extraction tests | 3 runs | 430 |
| operating point at -3.6 V and the whole pads | extraction and model tests | 3 points | 20 |
| kit runs, extracted netlist, tt, ss and ff | main job | 22,878 steps, 36 loads | 700 |
| kit runs, plain netlist | `kit` bench | 12 runs, 5,735 steps | 66 |
| both faults, the builds of their copies included | signoff | continuations of max | 211 |
| correlation, 30 transistor runs, not built | `correlation` bench | about 25,000 steps, 30 loads | 634 |
| device length doubled, not built | `iv` bench | 2,257 DC points | 704 |
| ff models for ss, not built | `iv` bench at min | 755 DC points | 236 |

The rows built so far come to 4,640 CPU-seconds, 77 of the 120 minutes,
before cargo's build and the lighter tests, and with the parts not built
yet to 6,214, 104 minutes. The CI run of section 5.5 took 883 s on two
cores, at most 29.4 CPU-minutes with cargo's build, so the count overstates
the built rows, as its unit costs do. The correlation bench and the two faults still
have to take from the cache what they can.

### 5.7 Extracted netlist and the kit's tables

The cold main job of commit b3dcfba ran into a folder of its own on six
cores (taskset -c 2-7) while the CI run of the same commit held the other
two. It took 426.7 s of wall time and 1,659 CPU-seconds. Magic extracted
the output path in 104.5 s on one core, ahead of every simulation. The
netlist holds 362 device cards standing for 731 devices, since parallel
fingers merge, 154 extracted resistors, 2,977 capacitors and 120 resistors
of 1e12 ohm on capacitor-only nets, one of them the substrate node that
magic marks as floating.

C_comp rose with the drain junctions and wiring that the extraction adds.
The table sets it beside the kit's capacitance of the whole PAD pin, which
also carries the input buffer, its ESD devices and the pad's own metal, so
it is reported and gated by no row.

| figure | typ | min | max |
|---|---|---|---|
| C_comp at vdd/2, extracted, pF | 0.797 | 0.836 | 0.758 |
| C_comp at vdd/2, plain (commit c080dce), pF | 0.221 | 0.220 | 0.224 |
| PAD pin capacitance of the kit's Liberty file at tt, pF | 1.117 | | |

The kit report of the same run gives every point of the extracted netlist,
and the `kit` bench of the CI run of 23022d7 gives those of the plain cut
(section 6). Times are in ns and errors in percent of the kit's value. The
load column is the table's index_2 in pF, and the pad saw that less
1.117215 pF.

| figure | load | kit | extracted | error | plain | error |
|---|---|---|---|---|---|---|
| cell_rise | 1.1272 | 3.0909 | 2.6608 | -13.92 | 1.6547 | -46.47 |
| cell_rise | 1.1789 | 3.1201 | 2.6834 | -14.00 | 1.6804 | -46.14 |
| cell_rise | 1.4975 | 3.2670 | 2.8197 | -13.69 | 1.8208 | -44.27 |
| cell_rise | 3.4624 | 3.7188 | 3.6250 | -2.52 | 2.4615 | -33.81 |
| cell_rise | 15.58 | 4.8932 | 4.9501 | +1.16 | 3.4965 | -28.54 |
| cell_rise | 90.304 | 10.3418 | 9.9174 | -4.10 | 8.2696 | -20.04 |
| rise_transition | 1.1272 | 1.2040 | 0.5499 | -54.33 | 0.1752 | -85.45 |
| rise_transition | 1.1789 | 1.2099 | 0.5939 | -50.91 | 0.2124 | -82.44 |
| rise_transition | 1.4975 | 1.2463 | 0.8740 | -29.87 | 0.4676 | -62.48 |
| rise_transition | 3.4624 | 1.3196 | 1.3537 | +2.58 | 0.8326 | -36.90 |
| rise_transition | 15.58 | 2.0318 | 1.8426 | -9.31 | 1.5706 | -22.70 |
| rise_transition | 90.304 | 9.8511 | 8.9254 | -9.40 | 8.4670 | -14.05 |
| cell_fall | 1.1272 | 3.3069 | 2.9768 | -9.98 | 1.6796 | -49.21 |
| cell_fall | 1.1789 | 3.3200 | 3.0032 | -9.54 | 1.7091 | -48.52 |
| cell_fall | 1.4975 | 3.4003 | 3.1607 | -7.05 | 1.8688 | -45.04 |
| cell_fall | 3.4624 | 3.7652 | 3.8313 | +1.76 | 2.5113 | -33.30 |
| cell_fall | 15.58 | 5.2618 | 5.3421 | +1.53 | 3.8958 | -25.96 |
| cell_fall | 90.304 | 9.6999 | 9.9214 | +2.28 | 7.7744 | -19.85 |
| fall_transition | 1.1272 | 0.8413 | 0.6063 | -27.94 | 0.1847 | -78.05 |
| fall_transition | 1.1789 | 0.8497 | 0.6484 | -23.69 | 0.2233 | -73.72 |
| fall_transition | 1.4975 | 0.8718 | 0.8315 | -4.62 | 0.4756 | -45.44 |
| fall_transition | 3.4624 | 1.0227 | 1.0852 | +6.12 | 0.7841 | -23.33 |
| fall_transition | 15.58 | 2.5250 | 2.3929 | -5.23 | 2.1685 | -14.12 |
| fall_transition | 90.304 | 5.2638 | 5.3994 | +2.58 | 4.6606 | -11.46 |

The median of the 24 absolute errors is 8.18% for the extracted netlist,
within the specification's 10%, and 40.59% for the plain one, beyond its
25%. Both are worst at rise_transition into the lightest load, 54.33% and
85.45% fast. The light loads show what the cell lacks. The kit's transition
barely moves between 0.01 and 0.38 pF of load, which suggests a
capacitance on the whole pad of the order of a picofarad that the output
path does not hold. From 3.46 pF up
the extracted netlist lies within 9.40%, and its delays within 4.10%. The
plain netlist is fast everywhere, most at light loads, where the
predrivers' junction and wiring capacitance that it lacks set the delay.

The dense sweep of tests/model.rs,
adaptive_table_reproduces_the_dense_sweep_at_max, found one point off the
written table in the CI run of b3dcfba. At max, [POWER Clamp] at an axis
voltage of -1.21 V lay 1.029 row tolerances from the straight line between
its rows, while the grid's own lines stayed within 0.423. The rows then used
0.9 of the tolerance at grid points, and the extracted netlist's clamp bends
more between grid points than the plain one's. row_fit_share is now 0.8,
and the same sweep, taken from the cache by the test on the tree of commit
23022d7, puts the worst dense point at 0.796 of the tolerance. The main job
of that tree writes 89 rows in the largest table.

The restart's second simulation, tests/model.rs,
restart_meets_a_single_run_typ_falling_into_fixture_b, now runs on the
extracted netlist and holds its magic-named nets at every restart. Run
alone with --nocapture after commit b3dcfba, and again from the cache on
commit 23022d7, it simulated typ falling into fixture B whole at tmax 10 ps
to its 200 ns stop in 20,014 points, and the fine part and its three
continuations lay within 26.42 uV of it, the largest difference at 17.72 ns.

The extracted netlist's steps cost more than the plain one's. The costs
below come from the same cold run, each worker's deck load of 5.4 to 6.1 s
taken out where the report separates it.

| simulation | count | seconds | unit cost |
|---|---|---|---|
| I-V grids, three corners | 2,257 DC points | 704.3 | 0.312 s a point |
| V-t and [Ramp] fine parts | 17,093 steps | 331.2 | 18.4 ms a step |
| V-t and [Ramp] continuations, 40 of them | 38,953 steps | 798.3 | 14.5 ms a step |
| kit runs at typ, 12 of them | 7,596 steps | 301.7 | 30.6 ms a step |

These are worker-seconds. The main job runs the I-V rounds, the transients
and the kit runs side by side, each with as many workers as there are
cores, so in this run three pools shared six cores and every analysis took
longer than it would alone. Its analyses add up to about 2,150
worker-seconds against 1,680 CPU-seconds, so the unit costs above overstate
CPU by about a quarter. In the CI run of 23022d7 the main job ran the same
12 kit runs alone on two cores in 99.4 s, 13.1 ms a step with the deck
loads, against 39.7 ms here.

### 5.8 Kit corners and the left-out column

The main job of commit fcd3fd8 ran the extracted netlist at the three kit
corners, 24 points at each, and its report gives every point. The table
below gives each corner's median and the spread of its signed errors, in
percent of the kit's value.

| kit corner | column | points | median % | fastest % | slowest % | gate |
|---|---|---|---|---|---|---|
| tt | typ | 24 | 8.18 | -54.33 | +6.12 | met |
| ss | min | 24 | 15.72 | -63.50 | -2.69 | missed |
| ff | max | 24 | 6.23 | -46.26 | +31.94 | met |

Each corner is worst at the lightest loads, as at typ (section 5.7). The
table gives the three worst points of each corner, loads being the table's
index_2 in pF and times in ns.

| kit corner | figure | load | kit | extracted | error % |
|---|---|---|---|---|---|
| tt | rise_transition | 1.1272 | 1.2040 | 0.5499 | -54.33 |
| tt | rise_transition | 1.1789 | 1.2099 | 0.5939 | -50.91 |
| tt | rise_transition | 1.4975 | 1.2463 | 0.8740 | -29.87 |
| ss | rise_transition | 1.1730 | 1.8722 | 0.6834 | -63.50 |
| ss | rise_transition | 1.2247 | 1.8886 | 0.7313 | -61.28 |
| ss | rise_transition | 1.5433 | 1.9731 | 1.0410 | -47.24 |
| ff | rise_transition | 1.0578 | 0.7593 | 0.4080 | -46.26 |
| ff | rise_transition | 1.1094 | 0.7619 | 0.4442 | -41.70 |
| ff | rise_transition | 3.3930 | 0.7585 | 1.0008 | +31.94 |

Every ss figure is fast, so the ss median misses the 10% bound, and the
spec file leaves out the min column, which the same ss models build. It
stands on signoff/pending as runway-ibis:left_out_min with that median. The
written corners are typ and max.

A first main job on the tree of this change, not committed, measured 17.64%
at ss over 20 points. Its load limit applied to index_2 at 90.3044 pF, the
tt table's sixth point, and the ss table's sixth point of 90.3502 pF lay
past it by the 46 fF that the ss pin capacitance adds, though the capacitor
at the pad was the same 89.19 pF. The limit now applies to that capacitor, so every corner
runs the same six loads, and the median came to 15.72%. The main job of
commit b054171 gave the same three medians, its kit runs served by the cache
that the same decks had filled, and the spec file's entry and the pending
row name that run.

### 5.9 Fixture playback

The main job of commit 74aa330 solved Ku and Kd of both edges at every
corner from the parsed three-corner file and played each table back into
its own fixture. The main job of commit 5a6c30c, whose solve axis ends at
the edge's end, gave the same figures. The table gives, for each corner and edge, the worst
voltage error of the two fixtures, the worst crossing error and its ratio
to the bound, and the worst condition number of the solve with its time.

| corner | edge | worst error mV | worst crossing error ps | worst timing ratio | worst condition | at ns |
|---|---|---|---|---|---|---|
| typ | rising | 3.05 | 0.013 | 0.0001 | 5.10 | 340.0 |
| typ | falling | 8.25 | 0.018 | 0.0003 | 5.11 | 0.98 |
| min | rising | 4.03 | 0.008 | 0.0001 | 4.24 | 340.0 |
| min | falling | 4.28 | 0.005 | 0.0001 | 4.26 | 1.36 |
| max | rising | 2.86 | 0.006 | 0.0001 | 5.37 | 340.0 |
| max | falling | 9.34 | 0.034 | 0.0007 | 5.37 | 0.76 |

Most worst errors lie at the stimulus, before 5 ps. There the run holds the
I-V tables' operating point of the state before the edge, while the table's
first row is the transistor session's, and the two differ by the I-V tables'
error at that load. Falling into fixture A at typ the table starts at
1.4337 V and the I-V load line lies at 1.4254 V, 8.25 mV lower. At the end
of the same rising edge Ku settles at 1.0045 and Kd at -0.0011, which take
up the same difference, so every settled error is below 0.1 uV. The
condition numbers stay below 5.4, largest where the driver is static, as
architecture section 7 found for 50 ohm fixtures. The solve axis held 3,888
to 10,772 points, the fine stretch ending 7.7 to 21.4 ns after the stimulus.

`cargo run --release --example solve_step_study` on commit 5a6c30c played
the same model back with other steps over the edge. The table gives, over
all corners and edges, the axis points and the worst figures of each step.
A step longer than the edge leaves the two tables' own rows, time zero and
the edge's end as the axis.

| step over the edge | axis points | worst error mV | worst crossing error ps | worst timing ratio |
|---|---|---|---|---|
| rows only | 75 to 82 | 19.26 | 36.56 | 0.070 |
| 50 ps | 236 to 502 | 9.34 | 1.41 | 0.019 |
| 10 ps | 854 to 2,214 | 9.34 | 0.059 | 0.0008 |
| 2 ps | 3,888 to 10,772 | 9.34 | 0.034 | 0.0007 |
| 1 ps | refused | | | |

From 50 ps down the worst error is the start difference above, and only the
crossings gain from a finer step. With the rows alone the worst error is
19.26 mV (max, rising), within 0.74 mV of the bound. At 1 ps the falling
solve at min needs 21,395 steps over its 21.4 ns edge, past the spec file's
axis_limit of 20,000, and fails by name. The spec file keeps 2 ps, the step
that architecture section 7 measured.

### 5.10 Driver at rest

tests/playback_vt.rs, parsed_tables_at_rest_into_an_open_pad_sit_on_each_rail,
plays each column of the parsed three-corner file into an open pad, driven
low and driven high, and bounds each level at 0.1 mV from its rail. The
table gives its levels on the code of commit 6076e96, whose tables had no
row at 0 V, and on commit 340d07d, where every table keeps that row. Levels
are in mV, above ground when driven low and below vdd when driven high.

| corner | low, 6076e96 | high, 6076e96 | low, 340d07d | high, 340d07d |
|---|---|---|---|---|
| typ | 1.0417 | 2.9726 | 0.0000 | 0.0000 |
| min | 2.0873 | 3.8355 | -0.0002 | 0.0016 |
| max | 0.4286 | 2.0958 | 0.0000 | 0.0000 |

The rows add one to each of [Pulldown] (33 rows), [Pullup] (32) and
[GND Clamp] (90), while [POWER Clamp] already ended at 0 V (52). In the
main job of the same tree the DC playback into loads that pull toward the
driven rail, such as driven low into 1000 ohm to ground, moved from 0.33 to
3.66 mV off the transistor level to below 1 uV. Loads that pull the other
way moved by up to 2.03 mV, most driven high into 1000 ohm to ground at min
(3.47 to 1.44 mV), and the worst error at min fell from 7.44 to 7.27 mV
(driven low into 25 ohm to VDDIO).

## 6. Sign-off

signoff/gpio.toml runs the `model` bench at every corner of the corner file.
The bench assembles the three-corner file through the cache in $SIGNOFF_DIR,
reads it back, and prints its own column's figures. It then plays its own
column back into the DC loads and prints the worst level error in mV, that
error over the spec file's level_bound, and each load's error by name. Its
[[spec]] rows are the limits of this part of the bench. The dc_level row is
an accuracy gate, so scripts/check fails when it stands on signoff/pending.
`runway-ibis gate-guard CONFIG PENDING` makes that check from the project's
root. It reads the configuration and every file it includes as TOML, and
takes as gates the [[spec]] rows whose about text starts with "accuracy
gate". It reads each pending row's key as signoff does, NAME:CHECK or
NAME:CHECK:ITEM with * in NAME and ITEM, and fails on any key that covers a
gate, such as `gpio:spec`, `gpio:spec:*` or `gpio:spec:dc_*`. It also fails
on a row or file it cannot read, and on a configuration whose [[spec]] rows
hold no gate.

The fault "pulldown current scaled by 1000" is tests/faults/pulldown_scaled.patch.
It scales the current as the table's rows are written, after the grid and
the row selection, so the copy simulates no I-V point again. signoff applies
it to a copy of the project, rebuilds the binary there and expects the
dc_level row to fail by value. The playback circuit reaches the
faulty model's levels only by ngspice's source stepping, so its operating
points accept that fallback where the transistor session's do not. Every
playback level is held to the bench's own load-line solve on the same
parsed tables by the dc_solver row, also an accuracy gate. The playback
circuit is straight between table rows, so Newton's method lands on the
solve to rounding, and the row's bound is ngspice's vntol of 1 uV.

The bench also prints the V-t figures of its column from the parsed file.
The vt_load_line row, an accuracy gate like dc_level, bounds the worst
distance of a waveform table's last row from the I-V load line at 1% of vdd.
vt_rows holds the largest waveform table within the specification's 1000
rows, vt_row_error compares each parsed table with every simulated sample of
the corner, and the two ramp rows compare the parsed [Ramp] with the corner's
own runs into R_load.

The fault "min-corner V-t run cut before it settles" is
tests/faults/min_cut.patch. In the copy's settling loop the min corner keeps
each fine part as its whole run, with no continuation, and is left out of
the continuation to the table's last row. Its two slow tables end short of
their levels, and vt_load_line must fail by value. Every fine part and
every continuation of typ comes from the cache, so the copy simulates only
the two continuations of max that now end at typ's stops.

signoff/gpio_kit.toml runs the `kit` bench at each corner of
corners/sky130_kit.toml, against that corner's own table. It runs signoff's
netlist, the extracted cell that the main job wrote, and at tt a plain cut
of the kit's netlist beside it in its own folder. It prints the kit report
of section 4 with every point, then median_error_pct, worst_error_pct and
points of the extracted netlist, and at tt plain_median_error_pct and
plain_worst_error_pct of the plain one. The kit_median row bounds
median_error_pct at 10% at the kit corners of the written columns, tt and
ff. It is an accuracy gate like dc_level. At ss, whose column the spec file
leaves out, the stretch row kit_median_left_out prints the same median and
gates nothing, beside the pending row runway-ibis:left_out_min. The main job
fails once ss meets the bound, and the entry, the pending row and the two
rows' corner lists change together. tests/left_out.rs holds them to the
spec file's [model] left_out. The plain figures are reported under no row,
and the plain source stands on signoff/pending as runway-ibis:plain_source
with its measured median.

The `fixture` bench builds the same three-corner file through the cache in
its own $SIGNOFF_DIR, solves Ku and Kd of its own column from the parsed
file, plays each waveform table back into its own fixture, and prints the
fixture playback section of the model report on stderr. Four rows judge it
at every corner. playback_rising_level and playback_falling_level bound each
edge's worst voltage error over the spec file's level bound, and
playback_rising_timing and playback_falling_timing its worst crossing error
over the timing bound. These loads are the fixtures the tables came from,
so the rows judge the model and its solve, and are not accuracy gates of
unseen loads. The bench also prints each edge's worst condition number with
its time, and each table's figures.

A bench that cannot compute one of its figures exits with status 1 and
prints no figure at all, with the reason on stderr. A refused solve, a failed
worker, a missing vector or a run cut short are such cases. signoff reads a
figure that is missing as a failed row, and its faults check would count
that row as the fault caught with nothing measured, so a fault must be
caught by a value outside its bound. The fixture playback is therefore a
bench of its own. signoff reruns only the bench of a fault's row, so a fault
aimed at a row of `model` never runs the solve. The pulldown_scaled fault
makes every solve ill-conditioned (condition numbers of 1,520 and 4,950 at
typ against the limit of 100), which fails the `fixture` bench, while
dc_level catches it by value.

The fault "rising and falling waveforms exchanged" is
tests/faults/exchanged.patch. The copy's writer emits each rising table
under [Falling Waveform] and each falling one under [Rising Waveform]. The
playback then starts each edge from the I-V tables' state before it and
drives toward the other edge's table, so playback_rising_level must fail by
value. In signoff's faults check of commit 74aa330 it failed at all three
corners, from 100.04 to 151.7 times the bound, and vt_load_line failed as
well, at 0.67 to 0.84 of vdd. The timing rows stayed within their bounds,
since the played-back pad first charges toward the table's start level and
then crosses each level close to the table.

The project's record of the design
review, "runway-ibis design review findings", gives each finding with the
test or run that covers it.
