# Static twin with 18 units of M13, the design of trial 6 of the twin search (make search-twin)
# The amplifier evaluation stops on a table lookup of the NMOS follower MF at ss_m40 with it.
[conditions]
vdd = 3.3                 # V, every corner
clock_period = 200e-9     # s, 5 MS/s
amplify_time = 100e-9     # s, non-overlap included
c1 = 4e-12                # F per side, cap_cmim
c2 = 0.25e-12             # F per side, first cut
cload = 1e-12             # F per output, next integrator's sampling capacitor
vcmo = 1.65               # V, output common mode
vcmi = 1.2                # V, summing-node common mode
vcm_input = 1.65          # V, input and reference common mode

# The summing nodes settle at vcmi plus the reference common mode less the
# input common mode, so the two must be equal within this tolerance.
common_mode_tolerance = 0.1  # V

[first_stage]
# M1 and M2 are sized so that gm1 R holds at the end-of-phase bias at every
# table point, because the noise budget leaves the amplifier 0.6 to 0.8 kT/C1
# at 85 C only with gm1 R of 1.5 or more. At that bias they must also be in
# subthreshold, with VGS below the table's vth, at every table point.
# `make twin` writes the widths to build/sizing/twin.sizing.toml. Its committed
# copy, design/twin.sizing.toml, is what the twin's netlists read.
tail_low = 70e-6          # A, end of the amplifying phase
tail_high = 84e-6        # A, start of the amplifying phase
r_switch = 2000           # Ohm, phi2 path in series with C1
gm_r_min = 1.5
pair_length = 0.45e-6     # m
pair_units = 4            # unit devices per side, common centroid
pair_fingers = 4          # gate fingers per unit
pair_dummies = 1          # dummy units at each row end
load_length = 0.5e-6      # m
load_fingers = 6          # gate fingers per device
# M3 and M4 must stay in moderate inversion at both bias ends at every table
# point. They are sized so that their greatest inversion coefficient, at the
# high bias, is this value. The margin below 10 covers the drain level that
# the output stage's replica will set later in place of the load's own VSG.
load_ic_max = 9

# Summing node per side: M1's cgg at either bias end plus wiring must stay
# within the limit at every table point. The wiring figure is an allowance
# that stands until the layout gives the real one.
summing_node_limit = 0.25e-12   # F
summing_node_wiring = 30e-15    # F

[varsource]
# M13 feeds the tail and M14 is the diode on iref. M15 joins M14 while phics
# is closed, which halves the tail. Every mirror device is drawn from equal
# units, and M14 and M15 are pairs placed about the group's centre.
iref = 10e-6              # A, from the bandgap
length = 1e-6             # m, every mirror unit
diode_gm_id = 8           # S/A, M14 at tt, chosen for the return time
diode_units = 2           # M14
switched_units = 2        # M15
static_units = 18         # M13 units of the fixed tail; tail_high is their current at tt
fingers = 1               # gate fingers per unit
dummies = 1               # dummy units at each row end
tail_tolerance = 0.05     # share of first_stage.tail_high and tail_low allowed at tt
c_cs = 50e-15             # F, C_CS on the common gate
close_delay = 20e-9       # s, phics closes this long after the amplifying phase starts
open_lead = 20e-9         # s, phics opens this long before the next amplifying phase
phics_gap = 1e-9          # s, phics_b falls this long before phics rises and rises this long after it falls
clock_edge = 0.5e-9       # s, rise and fall of phics and phics_b
return_tolerance = 0.01   # the tail must be this close to its high value when phi2 starts
switch_width = 0.3e-6     # m, the M15 gate switch and its hold-off, both NMOS
switch_length = 0.45e-6   # m

[modulator]
# Third-order feedforward loop with a noise transfer function of (1 - z^-1)^3.
# The input is also fed forward to the quantizer, so the first integrator
# carries only shaped quantization error. Its coefficient is c1/c2, and the
# later integrators are scaled by its inverse to keep the loop filter.
order = 3
feedforward = [3, 3, 1]   # from each integrator to the quantizer, first to last
bits = 6                  # quantizer and DAC, 64 levels
full_scale = 1.0          # V differential peak, input and DAC
osr = 20
samples = 32768           # per run of the model
seed = 1                  # initial states and the sine's phase
dead_zone = 10e-6         # V, equation (6)

# Limits of `embsizer check modulator`. The noise comes from the noise row of
# the specification.
swing_low = 0.4           # V single-ended, the specification's output_swing row
swing_high = 2.9          # V single-ended, the specification's output_swing row
settle_step = 1.0         # V per side, the step of the specification's settling row
sqnr_margin = 10          # dB, SQNR over the SNR of equation (4) at the full scale

[integrator]
# The phi2 path of each C1 is the bottom-plate transmission gate, an rppd
# resistor and the top-plate NMOS switch in series, about 2 kOhm at tt. The
# rppd takes most of it, so R spreads over the corners by about the resistor's
# share rather than a switch's. The phi1 switches are the same devices.
series_resistance = 1.45e3     # Ohm, rppd in the phi2 path of each C1
resistor_width = 1e-6         # m
unit_capacitance = 0.125e-12  # F, cap_cmim unit of the C1 and C2 array

[integrator_devices]
# Width (um, all fingers), length (um) and fingers of each switch
ST = [10, 0.45, 2]        # NMOS top-plate switches, to vcmi in phi1 and to the summing node in phi2
SN = [20, 0.45, 4]        # NMOS of each bottom-plate transmission gate
SP = [40, 0.45, 8]        # PMOS of each bottom-plate transmission gate

[amplifier]
# The output stage's quiescent current is set by the replica M5R, whose gate
# level the first-stage common-mode loop copies onto the first-stage outputs.
# Device sizes below are hand-sized and evaluated from the tables by `make size`.
output_current = 20e-6    # A per side, M5 and M6, the plan's budget
output_tolerance = 0.10   # greatest change of the output current between the bias ends
average_resistance = 20e3 # Ohm, each rppd of the first-stage averaging pair
resistor_width = 0.5e-6   # m, every rppd
cc = 0.8e-12              # F per side, Miller capacitor
rc = 2.6e3                # Ohm per side, Miller resistor
cm_cap = 50e-15           # F, each capacitor from the load gates to a first-stage output
bias_high_share = 0.2     # share of the period with the high tail, for the average current

# Each pull-down must carry this share of the opposite pull-up's current at
# every table point and both bias ends, so that the output stage keeps its own
# common mode when both pull-ups move together. `make size` fails outside it.
share_min = 0.85
share_max = 0.95

# Output common-mode loop. Two refresh banks per output take turns between the
# output and oc; the bank that is not sensing is charged to vcmo less the
# refresh level ocr. ocr comes from a copy of one output half scaled down by
# replica_scale, whose copy of MCM is narrowed by replica_trim to centre the
# settled output common mode on vcmo.
refresh_cap = 130e-15     # F, each bank capacitor, cap_cmim
replica_scale = 4
replica_trim = 0.945

[amplifier_devices]
# Width (um, all fingers), length (um) and fingers of each device or unit
M5 = [20, 0.45, 4]        # output PMOS, also M6
M5R = [5, 0.45, 2]        # replica of M5
M7 = [5, 0.45, 1]         # PMOS into the class-AB mirror, also M8
M9 = [2, 0.45, 2]         # mirror diode, also M11
M10 = [5.4, 0.45, 4]     # pull-down, also M12, 0.86 to 0.95 of M5's current
MP = [54, 3, 9]           # trim source from the bias line into each output, MP1 and MP2
MCM = [12, 0.45, 6]       # output common-mode pull-down on each output
MRF = [2, 1, 1]           # follower that holds the output half's copy near vcmo
MF = [8, 1, 2]            # NMOS follower
MG = [16, 1, 2]           # PMOS follower
MC = [8, 2, 2]            # first-stage common-mode amplifier pair, NMOS
MCL = [4, 2, 1]           # its PMOS mirror load
NB = [3, 3, 1]            # NMOS bias unit
PB = [6, 3, 1]            # PMOS bias unit
RT = [1.5, 0.45, 1]         # each device of the refresh banks' transmission gates
RS = [0.7, 0.45, 1]       # refresh switches on oc, NMOS
RD = [0.35, 0.45, 1]       # dummy beside each switch on oc, in antiphase
RL = [0.3, 0.45, 1]       # refresh switches on ocr, NMOS
SW = [2, 0.45, 1]         # Miller network switches to the amplifier
HOLD = [1, 0.45, 1]       # Miller plate hold switches

[amplifier_units]
# Bias units of each mirror branch
iref = 8                  # NMOS diode on iref
follower_sink = 1         # under each NMOS follower
follower_source = 1       # above each PMOS follower
first_amplifier = 3       # tail of the first-stage common-mode amplifier
replica = 4               # sink under M5R
pmos_diode = 4            # NMOS sink into the PMOS bias diode, and that diode
source_feed = 8           # PMOS feed into the variable current source's iref
replica_follower = 1      # sink under the refresh level's follower
