# ---------------------------------------------------------------------------
# spec_empty_voltage_map.toml
# Spec file whose kit voltage_map maps no supply
# ---------------------------------------------------------------------------

[cell]
source    = "extracted"
extracted = "sky130_fd_io__gpio_opathv2"
plain     = "sky130_fd_io__gpiov2_opath"
kit       = "sky130"
component = "sky130_fd_io__gpiov2"
model     = "gpiov2_strong"
pin       = "PAD"
file      = "gpiov2.ibs"
reason    = """The whole pad sky130_fd_io__top_gpiov2 stops in ngspice on \
sky130_fd_pr__esd_nfet_g5v0d10v5 with W = 5.4 um in the kit's netlist and \
5.57 um in its layout, narrower than the smallest bin of that model \
(17.5 um). Its output path, extracted from the kit's layout by magic, \
simulates and is the cell under test; the input buffer, its ESD and the \
analog mux are left out, so C_comp and the clamp currents lack their share \
of the pad's loading."""

# Strong push-pull, drive mode 110. Levels are 0, vdd (VDDIO) or vccd.
[control]
dm_h2         = "vdd"
dm_h1         = "vdd"
dm_h0         = "0"
dm_h_n2       = "0"
dm_h_n1       = "0"
dm_h_n0       = "vdd"
hld_i_h_n     = "vdd"
hld_i_ovr_h   = "vdd"
od_h          = "0"
slow          = "0"
oe_n_driving  = "0"
oe_n_off      = "vccd"
out_low       = "0"
out_high      = "vccd"

# Session net of each cell port. The sources order their ports differently,
# so the session connects the cell by name; the extracted cell has one more
# port, VSSIO_AMX.
[ports]
"DM_H[2]"    = "dm_h2"
"DM_H[1]"    = "dm_h1"
"DM_H[0]"    = "dm_h0"
"DM_H_N[2]"  = "dm_h_n2"
"DM_H_N[1]"  = "dm_h_n1"
"DM_H_N[0]"  = "dm_h_n0"
HLD_I_H_N    = "hld_i_h_n"
HLD_I_OVR_H  = "hld_i_ovr_h"
OD_H         = "od_h"
OE_N         = "oe_n"
OUT          = "out"
PAD          = "pad"
SLOW         = "slow"
TIE_HI_ESD   = "tie_hi_esd"
TIE_LO_ESD   = "tie_lo_esd"
VCC_IO       = "vddio"
VGND         = "0"
VGND_IO      = "0"
VPWR         = "vccd"
VPWR_KA      = "vccd"
VSSIO_AMX    = "0"

# I-V sweep from -vdd(max) to 2 vdd(max). Currents in A, voltages in V.
# Each table's base grid is refined where a midpoint leaves the straight line
# between the ends of its interval by more than the row tolerance, or where
# the ends differ by more than split_jump_share of the clamp step, down to the
# finest step. Narrower intervals that still jump are swept again at their
# width over refine_factor, at most refine_limit times. Splitting at a share
# of the step leaves the row selection room to pack rows near the step.
# A clamp step of 75 mA leaves the shared three-column clamp table under
# 100 rows; the pad draws 3.81 A at -3.6 V at max, 12.8 mA per 10 mV.
# Straight lines between rows stay within the larger of the floor and the
# share of the current, and use row_fit_share of it at grid points, leaving
# the rest for the curve between them. Into 25 ohm the 0.2 mA floor moves a
# level by 5 mV, a quarter of the 20 mV bound on settled levels.
[sweep]
base_step            = 0.32
finest_step          = 0.01
clamp_step           = 0.075
split_jump_share     = 0.5
refine_factor        = 10
refine_limit         = 3
interpolation_floor  = 2e-4
interpolation_share  = 0.01
row_fit_share        = 0.8

# C_comp from the pad admittance, driver three-stated, pad at vdd/2.
[ccomp]
bias_share = 0.5
frequency  = 10e6

# V-t fixtures of the waveform tables and the load of the [Ramp] runs.
# Fixture A ends at ground and fixture B at VDDIO. The session has no
# inductor, so L_fixture stays 0 until package parasitics arrive.
[fixture]
r_fixture = 50
l_fixture = 0
c_fixture = 5e-12
v_fixture = ["0", "vdd"]
r_load    = 50

# OUT steps at time zero. A run has settled when its last sample lies within
# settle_tolerance of the operating point of its final state into the same
# load. Its fine part runs at the option set's tmax until edge_margin past
# the pad's 80% crossing, and continuations from .ic restarts carry it at
# tail_tmax to probe_stop. The tail there sets the next stop, with
# stop_margin and rounded up to stop_quantum; then the stop doubles at most
# doubling_limit times. Each continuation restarts from its predecessor's
# accepted point nearest seam_overlap before that one's end, five tail steps
# and shorter than edge_margin, and its samples over the overlap stay within
# seam_share of settle_tolerance of the predecessor's trace. Straight lines
# between table rows stay within row_error_share of each waveform's own swing.
[transient]
edge_time        = 10e-12
settle_tolerance = 2e-3
probe_stop       = 45e-9
stop_quantum     = 10e-9
stop_margin      = 1.2
doubling_limit   = 3
row_error_share  = 2e-3
edge_margin      = 2e-9
seam_share       = 0.05
seam_overlap     = 0.5e-9

# DC playback of the parsed I-V tables into resistors that extraction never
# used, driver high and low, each resistor to ground and to VDDIO.
[dc_playback]
resistances  = [25, 100, 1000]
terminations = ["0", "vdd"]

# The model against its reference, the transistor netlist or the model's own
# waveform tables. Settled levels are bounded in volts. Each crossing of a
# share of the reference's swing is timed from the stimulus in both
# waveforms at the same absolute level, and is within bound at timing_share
# of the reference's time or timing_floor, whichever is larger.
[correlation]
level_bound     = 20e-3
crossing_shares = [0.2, 0.5, 0.8]
timing_share    = 0.05
timing_floor    = 2e-12

# Ku and Kd of each edge are solved on one time axis, every row of the edge's
# two waveform tables and solve_step over the edge, up to the transient's
# edge_margin past the later 80% crossing of the two. A point whose 2 by 2
# system has a condition number past condition_limit fails the solve, which
# never divides through it. The fixture pairs of architecture section 8.2
# stayed below 26. The edge may take at most axis_limit steps, so that a
# table whose edge never ends cannot grow the pwl sources without bound.
[playback]
solve_step      = 2e-12
condition_limit = 100
axis_limit      = 20000

# OUT to PAD against the kit's Liberty tables of the wrapped pad, arc of the
# drive mode above, at each corner of the kit's corner file. signoff reads
# that file too, so each corner's Liberty file is named here, and the bench
# refuses one whose nom_temperature or voltage_map differs from its corner.
# Loads are the table's index_2 points less the PAD pin capacitance, up to
# load_limit at the pad, and the OUT edge is its first index_1 point. A run
# ends edge_margin after the pad passes its far slew threshold, and fails if
# it has not by stop. The median of the absolute errors is bounded by the
# specification at 10% for an extracted netlist and 25% for a plain one.
[kit]
corners         = "corners/sky130_kit.toml"
cell            = "sky130_ef_io__gpiov2_pad_wrapped"
pin             = "PAD"
related_pin     = "OUT"
when            = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
load_limit      = 100e-12
stop            = 100e-9
edge_margin     = 0.5e-9
extracted_bound = 0.10
plain_bound     = 0.25

[kit.libraries]
tt = "libs.ref/sky130_fd_io/lib/sky130_ef_io__gpiov2_pad_wrapped_tt_tt_025C_1v80_3v30.lib"
ss = "libs.ref/sky130_fd_io/lib/sky130_ef_io__gpiov2_pad_wrapped_ss_ss_100C_1v60_3v00.lib"
ff = "libs.ref/sky130_fd_io/lib/sky130_ef_io__gpiov2_pad_wrapped_ff_ff_n40C_1v95_5v50.lib"

# Supplies of the library's voltage_map and the corner levels they equal,
# one supply to each of vdd and vccd
[kit.voltage_map]

# A corner that misses a gate of the model is written NA in the released
# file. Each entry names the column, the gate's [[spec]] row, the measured
# figure in the gate's unit and the run that measured it. A kit corner that
# misses leaves out the column of its process. The main job fails when a
# written column misses a gate, and when a left-out one meets every gate it
# was left out for.
[model]

[[model.left_out]]
corner = "min"
gate   = "kit_median"
figure = 15.72
run    = "main job of commit fcd3fd8, kit corner ss (README section 5.8)"
