Design review of the tolmir plan
================================

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case, fixed in the
plan, and is now covered by a signoff row, a printed figure or a pending item. A second
reading of the plan added the cases R2-1 and R2-2 at the end of the table. The first cut was
then read and run at its worst operating points (R3 below), the power-up change was reviewed
before it was built (SS), and the block that was built was reviewed again as built (CL).
Figures without a named run come from the signoff run recorded in the README's results. A
case read from the datasheet's loop plot is next (DS), then the review of the finished
specification (R4) and the review of the protections and the monitor before they were built
(OV). The protections were then run at corners beyond CI's (R5), and the two changes that
answered R5 were each read by a fresh reviewer before they were built (US for the under-shunt
protection, UC for an undershoot output on the power-up clamp).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ss_cold, 80 mA, VIN = 1.515 V: the pass array needs G near 0.2 V, which a PMOS
       follower cannot reach, so the array stays off and VOUT collapses.
     - serious
     - NMOS lvt follower with an 80 uA sink pulls G to 0.15 V; A1 has an NMOS lvt input
       pair and a PMOS load.
     - main_corners, static_error at ss_cold and ff_hot; G printed at each chain plateau
       (0.16 V at ss_cold, 80 mA).
   * - DR2
     - ss_cold, 1.0 V out: a cascode of standard PMOS needs its gate below 0 V, and a plain
       NMOS pair cannot pull it below 0.45 V, so Isense falls to zero.
     - serious
     - M3 is pfet_01v8_lvt, 80/0.35 in its own well; A2 is a symmetric OTA whose output
       swings to 0.1 V.
     - stability_equaliser at every corner; equaliser residual printed by the static and
       chain benches.
   * - DR3
     - A1's pair at 0.6 V common mode and a standard constant-gm cell leave no headroom at
       VIN = 1.2 V.
     - serious
     - lvt pair in weak inversion for A1, lvt devices in the bias.
     - bias_startup at every corner; chain bench at ss_cold, 80 mA.
   * - DR4
     - A plain FVF holds X one VGS away from VOFS; a replica shift draws current from VOFS.
     - serious
     - Amplified FVF, Iref copied from the sink at matched VDS under identical cascodes.
     - stability_fvf, input_window; X - VOFS printed by the chain bench (within 0.8 mV).
   * - DR5
     - With every pole but VOUT's above crossover, 60 mA of load moves VOUT by 32 mV; with
       the gain accuracy needs, the loop has no phase margin.
     - serious
     - Two lag-lead nodes (A1's output and H, Miller to VOUT) and a feed-forward capacitor
       on the divider.
     - stability_voltage and stability_shunt at 0 and 60 mA, 80 and 120 mA, both outputs,
       every corner; static_error over load.
   * - DR6
     - Power-up: with G held low VOUT reaches its setting before A1 can act, VOUT overshoots
       and VIN can pass 1.95 V.
     - serious
     - 80 uA buffer sink against the array's Cgs, a floor on A1's output so G starts close
       to its working value, and the power-up clamp of tolmir_clamp (R3-1 below).
     - project rows powerup_vin_peak and powerup_overshoot (chain bench), and
       powerup_cases_vin_peak and powerup_cases_overshoot (powerup bench), every corner.
   * - DR7
     - Power-up: H floats up with VOUT through Cc, M4 takes the chain current, VOUT stalls
       near 0.85 V and the bias never starts.
     - serious
     - H is pulled to PGND while the reference is off, G likewise with a 60 um device and a
       kick capacitor from VIN.
     - chain bench at every corner (power-up from zero); bias_startup.
   * - DR8
     - Six-finger units give about 6,800 extracted devices and 17 minutes per chain run.
     - serious
     - Two-finger units, static and share as operating points, chain limited to 200 us, and
       the merged extraction of R3-10.
     - CI wall time and the longest single run in the README.
   * - DR9
     - A 20 um2 sense unit gives a share sigma near 1.7 %, which 30 samples can read as
       2.1 %.
     - minor
     - Units of 2 x 20/1 (40 um2), L as the lever.
     - sharing_mismatch (30 samples), 0.84 % at tt in the CI run of 2026-12-22 18:12 UTC,
       after the mult repair of R4-1 (1.37 % before it); the model's 1,000 mismatch draws,
       made before that repair, read 1.10 % (make records, runs/records.md).
   * - DR10
     - The equaliser loop could not be probed in the extracted core.
     - minor
     - EQ_OUT and EQ_GATE are ports of tolmir_core, joined one level up; the FVF likewise.
     - stability_equaliser and stability_fvf, run at the break pairs.
   * - R2-1
     - tt, 100 mA: a 60 to 5 mA step could drive A1 to its rail and VIN past 1.90 V, and no
       row read VIN during steps.
     - serious
     - Held for the plan. The step bench now runs at 80, 100 and 120 mA on both outputs and
       records VIN's extremes; A1's lag-lead keeps its gain near 10 over the step.
     - project row step_input_window, met at every corner (1.475 to 1.867 V).
   * - R2-2
     - Two macros on one chain: opposite disturbances leave VIN still, so G drives the pass
       current directly and the loop gain rises about four times, with no bench to see it.
     - serious
     - Held for the plan. The loop bench adds points with VIN held by a source; the
       divider's feed-forward capacitor restores the phase near 2 MHz.
     - project rows stability_parallel (met, 50.7 deg at ff_hot), pair_settling and
       pair_ripple (met).

Review of the first cut
-----------------------

The first cut was read as a netlist and run at its worst operating points (trimmed operating
points at ss_cold and ff_hot, the chain bench at ff_hot, the loop gains of all twenty ss_cold
points). Saturation margin means VDS less VDSAT.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - Power-up at ff_hot, 1.0 V: VOUT overshoots 15.3 % (11.9 % at tt), because the shunt
       turns on only after A1 lifts G by about 0.5 V while COUT charges at 70 mV/us.
     - serious
     - A clamp from FB into H (tolmir_clamp) turns the shunt on once VOUT passes its
       setting by about 2.3 %, until A3 takes H over; built after the review of change B
       below.
     - powerup_overshoot (8.06 % worst, ff_hot) and powerup_cases_overshoot
       (8.95 % worst, ff_hot), every corner, in the CI run of 2026-12-22 on the
       extracted core.
   * - R3-2
     - ss_cold, 80 mA: the FVF input pair is in triode (VDS 0.114 V against VDSAT 0.136 V)
       and the FVF loop gain falls from 61 to 39.5 dB.
     - serious
     - Loads of 12/2 (VSG 0.83 V at ss_cold) and a 12/4 input pair: 122 mV of margin.
     - project row saturation_margin (static bench, every corner, 18 points); stability_fvf.
   * - R3-3
     - ss_cold: A1's tail has 3.9 mV of margin and gives 17.9 of its 21.3 uA.
     - serious
     - Input pair 1.5 times wider, tail at W/L 320, lead resistor 30.8 kohm (later
       27.7 kohm, see Crossings): 52.9 mV.
     - saturation_margin; static_error; stability_voltage and stability_parallel.
   * - R3-4
     - ss_cold, 80 mA: the IB_BUF outputs of the bias have 1.4 mV of margin, and the buffer
       sink gives 74 uA, not 80.
     - minor
     - Buffer-sink diode and sink at L = 2, wider diode, clamp at 2/1: 70.3 mV, sink 76 to
       79 uA at every corner.
     - saturation_margin; powerup_vin_peak.
   * - R3-5
     - ss_cold, 80 mA, 1.2 V: the equaliser pair has 44 to 46 mV of margin.
     - minor
     - Loads of 12/4: 93.4 mV at ss_cold (hand runs of the schematic at the static
       points). The pair sits in the drawn core, whose extracted netlist does not keep the
       schematic's device names, so the static bench cannot print it.
     - stability_equaliser; copy_ratio of the core configuration; equaliser residual
       printed by the static and core benches.
   * - R3-6
     - Comments that no longer held (A1's offset, the FVF pair current, A1's tail voltage).
     - minor
     - Every size comment in tolmir_ea and tolmir_r3 gives the measured operating point.
     - (reading of the files; no check)
   * - R3-7
     - The phase-margin code judged the first unity crossing only.
     - minor
     - Every crossing is judged, in either direction, and the worst is reported.
     - pytest cases with three crossings, the worst first, in the middle and last, and a
       loop that starts under unity. No loop bench point recrosses unity today (the
       tt figures did not move).
   * - R3-8
     - The drawn core carries 120 mA in VIN and VOUT, and nothing checked current density.
     - serious
     - VIN on a met5 plane, VOUT on a met4 plane, sized from the average-current limits of
       the kit's technology LEF at 90 C, halved for 105 C. The layout script solves the strap
       network and stops if any density is over its limit.
     - make layout (worst met4 2.23 mA/um against 3.4, via4 0.18 mA a cut against 1.25).
   * - R3-9
     - Extraction is capacitance only, so IR drop in the straps is in no simulation; 1 mV
       between the array's mean source and the sense source moves k by about 0.7 %.
     - serious
     - Kelvin taps at the array's centre for the sense source and A2's VOUT input. The
       script computes the drops from the drawn geometry and the kit's sheet resistances
       and stops if the k error is over 0.5 %.
     - make layout (sense source -0.120 mV, A2's VOUT input +0.202 mV, k error 0.090 % at
       120 mA).
   * - R3-10
     - Every bench simulates the extracted core; flat, one chain run took 13 min 37 s.
     - serious
     - The benches simulate Magic's extraction with the parallel units merged (the cell's
       extracted key): 15 devices in place of 2,435.
     - make layout; the device count, each configuration's wall time and the longest
       run in the README.

Review of the power-up change
-----------------------------

Two changes against the power-up overshoot were given to a reviewer with the specification:
a soft-start current injected into FB from VIN (A), and a comparator that turns the shunt on
once FB passes VREF by a few percent (B). The reviewer reran the chain bench on the schematic
and built hand decks with A sketched in (sizes of its own choosing, one thread, seed 1), and
worked B by hand calculation. A was dropped and B was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SS-1
     - A, tt, 100 mA, 30 mA load: the injected current depends on VIN, so VIN, I_ss and FB
       form a positive loop with a gain of 13 to 27. The loop flips at 51.5 us, VIN runs to
       2.49 V and VOUT relaxes between 0.77 V and the setting. ff_hot and ss_cold (80 mA,
       60 mA load) run away likewise (simulation).
     - serious
     - A dropped.
     - (none, not built)
   * - SS-2
     - A: a timer started by the bias cannot both cover the first approach and be gone by the
       first plateau. 9 pF leaves no protection at tt (0.3 uA at 15 us), 36 pF leaves 12.5 uA
       at 55 us at ff_hot, and VOUT sits 450 mV low (simulation).
     - serious
     - A dropped.
     - (none, not built)
   * - SS-3
     - Circuit as it stood, ff_hot, power-up at 120 mA with no load: VIN peaks at 2.02 V and
       VOUT overshoots 18.3 %, because A1 lifts G by 0.64 to 0.74 V in one step. The chain
       bench starts only at 100 mA with 30 mA load, so no row saw it (simulation).
     - serious
     - The clamp holds VOUT a few percent over its setting while A1 lifts G, which steers
       A1 far less than a 50 mV excess did.
     - powerup bench, 120 mA with no load: VIN 1.849 V and 8.95 % at ff_hot (CI run of
       2026-12-22, extracted core); rows powerup_cases_vin_peak and
       powerup_cases_overshoot.
   * - SS-4
     - Circuit as it stood, tt, chain current to zero for 5 us and back with 30 mA load: the
       dead detector stays low through the outage, the array's Cgs lifts G to 0.97 V at the
       return edge, VIN spikes to 2.06 V and VOUT overshoots 10.7 to 11.9 % (simulation).
     - serious
     - The chain-out hold in tolmir_clamp pulls G and H low while a fifth of a pass unit
       cannot carry 4 uA and FB is under VREF.
     - powerup bench, 5 us outage at 100 mA with 30 mA load, both outputs; the same rows.
   * - SS-5
     - A, 1.0 V output at the lowered target: the equaliser residual is 53 to 62 mV, because
       the cascode gate would have to go below 0 V (simulation at tt and ff_hot).
     - minor
     - A dropped. The law still held within 0.6 mV.
     - (none, not built)
   * - SS-6
     - A, ff_hot: an lvt series device at VSG = 0 leaks 14.4 nA, 0.52 mV at VOUT (simulation).
     - minor
     - A dropped.
     - (none, not built)
   * - SS-7
     - A, two macros on one chain: one macro's engagement lifts the shared VIN and turns the
       other's soft-start back on (hand calculation).
     - minor
     - A dropped. B holds no state and injects nothing that depends on VIN.
     - A two-macro power-up and outage in the review of the clamp as built (CL
       below).

Review of the clamp as built
----------------------------

The clamp was built with a current-mode output instead of the comparator of change B, because
a comparator with hysteresis cycled with a 0.4 us period, and it gained the chain-out hold
against SS-4. A second reviewer read that block as built, with the specification, and ran
the schematic with hand decks (one thread, fixed seeds, mismatch seeds 1 to 140 at ss_cold).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CL-1
     - ss_cold, about 80 mA, 30 mA load, mismatch: in 3 of 140 samples the clamp fed 1.3 to
       2.3 uA into H in regulation, which the comparison turns into 1.3 to 2.3 mA more pass
       current (the law shifted by 1.6 to 2.9 %). Its onset (9.3 mV mean, sigma 3.0 mV over
       40 samples of the clamp alone) sat too close to FB, which A1 holds 3.1 mV over VREF.
     - minor
     - The FB side of the clamp's pair 10 % narrower than the VREF side (was 5 %) and the
       dead zone from 0.4 to 0.5 uA: onset 14.2 mV mean at ss_cold, sigma 2.9 mV. With the
       lead resistor change below, the power-up overshoot rose from 7.9 to 8.95 % at
       ff_hot.
     - project row clamp_onset (clamp bench, mean less three sigma of 30 samples at least
       4 mV, every corner): 6.93 mV at ss_cold in the CI run of 2026-12-22. A hand run of
       the same bench on the clamp as first built gave 2.0 mV.
   * - CL-2
     - The hold's enable tripped 1.7 mV (ss_cold) to 9.2 mV (ff_hot) under VREF with a sigma
       of 2.5 mV, not some 12 mV, so in 5 to 9 of 140 samples at ss_cold it was armed in
       regulation and rested on the chain-out detector alone.
     - minor
     - Enable copy at twice the VREF side (was 1.5 times): trip 6.9 mV (ss_cold) to 21.7 mV
       (ff_hot) under VREF, sigma 2.3 to 2.5 mV, 40 samples of the clamp alone.
     - clamp bench prints enable_trip_mv at every corner; no row, because the chain-out
       detector keeps the hold off in regulation with a margin of about 4 (a fifth of a
       unit can carry 16 uA against its 4 uA sink).

Cases that came out sound in that review, each by simulation unless marked: the hold in 5 to
60 mA load steps at 80 and 120 mA; the replica's margin in regulation (hand calculation); no
latch of the hold; the clamp in a 60 to 5 mA step; its leakage into H at ff_hot (67 nA, 0.07 %
of the law); light-load outages; a 50 us ramp of the chain to zero and back; a dip from 100 to
40 mA; two macros on one chain at power-up and through an outage (VIN at most 1.77 V, 6.9 %
worst); a 0 to 200 mA ramp over 200 us into two instances with resistive loads; the voltage
loop with the clamp's capacitance; start-up before the bias runs.

Crossings
---------

The first crossings run (each block's shortest bench at the crossing corners, before the
clamp's onset was raised) found one miss: the loop with VIN held, a project row, kept
44.73 degrees at ff and -40 C (ff_cold), against 45. A1's lead resistor sets a pole with the
capacitance at A, and cutting it from 31 to 28 kohm gave 48.3 degrees there, while the
voltage loop at ss_cold went from 54.6 to 49.7 degrees. A 3.5 pF feed-forward capacitor on the
divider instead made that margin worse (42.5 degrees). The crossings were then run again on
the final circuit and are recorded in the crossings record of runs/.

Four skewed corners were added after the review of the finished specification (R4-2). On the
circuit with the protections, slow NMOS with fast PMOS at 105 C with res and cap low missed four
rows (static error, voltage and shunt loops, the overvoltage clamp's current at 1.90 V). That
corner then joined the lock as fs_hot, and the four misses are R5-1, R5-3 and R5-6 below. Its
crossing slot now holds the same skew with res and cap high.

``make crossings`` was run again on 2026-12-23 on the final circuit of the protections review,
with the ovpstep and ovppar benches added: 13 benches at all ten crossing corners, 130 runs
(runs/crossings.md, schematic with the extracted core). Every row was met at every crossing
except the two rows of R5-5, which miss at all ten (ovp_step_vout at nine, worst -75.1 mV at slow
NMOS with fast PMOS and -40 C; ovp_open_vout worst -140.4 mV at ss, -40 C, res and cap high).
The tightest other figures there are the voltage loop with VIN held (48.3 degrees at ff, -40 C),
the FVF loop (46.0 degrees at ss, -40 C, res and cap high), the overvoltage step's VIN peak
(1.982 V at slow NMOS with fast PMOS, 105 C) and the static error (6.2 mV at ss, 105 C).

Found with the datasheet
------------------------

The datasheet's loop plot shows the voltage loop at its worst point over the whole band, and
one case was read from it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DS-1
     - ss_cold, 80 mA, 60 mA load: the voltage loop's phase dips 6 degrees under -180 near
       71 kHz, where its gain is still about 31 dB (about 10 degrees at 1.0 V). The loop is
       conditionally stable, and a loss of 31 dB of gain at that frequency would make it ring
       (simulation, loop bench at ss_cold in the datasheet's run).
     - minor
     - None. The dip comes from the two lag-lead stages, at A (pole near 11 kHz, zero near
       145 kHz at tt) and at H (zero near 140 kHz), and no change was tried. Large-signal
       cases that cut A1's gain (power-up from zero, a 5 us outage, 5 to 60 mA steps) settle
       at every corner.
     - phase margin at the crossover (rows stability_voltage and stability_shunt); chain,
       powerup and step benches at ss_cold; the loop plot in the datasheet.

Review of the finished specification
------------------------------------

The macro as signed off was run from a clean clone, at four skewed corners that no run had
covered, and the mismatch of its multiplied devices was traced to the kit's model text.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The kit divides each mismatch term by sqrt(l w mult) and takes mult nowhere else.
       The pass array written as m=1000 and the shunt device as m=100, and every merged
       device of the core's extraction (M=2000 for the array, M=2 for the sense unit), drew
       the mismatch of one finger, so the share sigma read 1.37 % (30 samples, CI).
     - serious
     - mult equal to m on every multiplied kit device in cells/, and ``make layout`` writes
       mult equal to M beside every merged device. The share sigma at tt fell to 1.15 %
       (30 samples, hand run), the static error's stayed at 2.23 mV. With the protections
       and the monitor in, the CI run of 2026-12-22 18:12 UTC read 0.84 % and 2.20 mV.
     - ``make mult-check`` (runs/mult.md): a pass unit with m = mult = 4, 100 and 1000
       spreads 0.489, 0.100 and 0.031 times one unit over 1000 fixed seeds, and 0.993 times
       with m = 1000 alone; rows sharing_mismatch and static_error_spread.
   * - R4-2
     - Slow NMOS with fast PMOS (fs), -40 C, res and cap low: the IB_BUF bias outputs kept
       38.9 mV of saturation margin and A1's tail 47.7 mV, against the project's 50 mV; at
       fast NMOS with slow PMOS (sf) and -40 C the R3 branch pair kept 45.5 mV. At sf and
       105 C the voltage and shunt loops kept 46.4 and 46.6 degrees.
     - minor
     - Buffer replica at a quarter of the follower's current density (IB_BUF 64 to 84 mV
       lower), A1's pair in an isolated p-well with its bodies on TAIL, R3's loads 15/2:
       62.9 mV at fs and -40 C, 62.4 mV at sf and -40 C (static bench, hand runs). The loops
       at sf and 105 C read 46.1 and 46.4 degrees, and 45.9 and 47.0 degrees with the
       protections in.
     - row saturation_margin; four skewed corners in ``make crossings`` (runs/crossings.md,
       2026-12-22, on the circuit with the protections): the margin is 61.7 mV or more at
       all four. At fs and 105 C four other rows were missed there (see Crossings).
   * - R4-3
     - The voltage loop is conditionally stable (DS-1): at ss_cold, 80 mA, 60 mA load its
       phase is under -180 degrees from about 45 to 112 kHz with 21 to 41 dB of gain, and a
       large-signal case that cuts A1's gain by that much would ring.
     - minor
     - The dip is kept. Benches show that no large-signal case of the protections rings:
       overload entry and exit at both outputs and two macros with one overloaded (usp
       bench), power-up with the clamp's onset and a 5 us outage (powerup bench), each at
       every corner.
     - rows usp_ripple (VOUT peak to peak in a late window after each overload event) and
       powerup_cases_ripple (70 to 80 us, after power-up and the outage), at most 2 mV at
       every corner.

Review of the protections and the monitor
-----------------------------------------

The under-shunt protection, the overvoltage clamp and the shunt-current monitor were given to a
reviewer with the specification, as a plan, before any of them was built. The reviewer sketched
the three blocks in hand decks of its own sizes (schematic core, one thread, seed 1, about 33
runs) and worked the cases below. The blocks were then built against these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OV-1
     - A single 2/0.15 sense finger against 1000 such fingers of the shunt: the monitor ratio
       spreads 24 % at 6 mA, 22 % at 10 mA and 8 % at 120 mA (30 samples at tt), and the
       under-shunt knee, taken from the same finger, spans 3.8 to 10.4 mA.
     - serious
     - One 20/0.15 finger, the shunt's own geometry, beside its 100 fingers (N_s = 100). Its
       current from VIN (I_shunt / 100) is carried in the model's law.
     - rows monitor_ratio_sigma (stretch, 30 samples) and usp_knee (30 samples, mean less
       and plus three sigma within 4 and 12 mA); the model's sense ratio.
   * - OV-2
     - Mr and the output copy at different VSD (0.3 V against 1.2 V): with L = 2 the ratio
       misses 5 % at every corner (-12.5 % at ss_cold). With 2 pF of hold compensation the
       hold loop keeps 26 to 30 degrees at 10 mA. At ss_cold, no load, the sense drain sits
       13 to 21 mV under VOUT with A4's output pinned.
     - serious
     - A cascode on the output unit held at the sense drain's voltage by A5, A4 a symmetric
       OTA with a 10 uA tail, Mr 99 units of 8/1, 1.8 pF Miller on Mr's gate.
     - rows monitor_ratio (within 5 % of 10000, 10 to 120 mA, both outputs) and
       monitor_hold_stability (45 degrees), every corner.
   * - OV-3
     - The injector as planned (100 kohm) can lower VOUT by at most 0.24 V at ss_cold, 80 mA,
       against 0.32 V for one overloaded macro and 0.33 V for the pair: VIN fell 160 mV under
       the law and the pair split 111.5 / 88.4 mA.
     - serious
     - Injector degenerated by 30.8 kohm, with reach for 9 ohm at 80 mA at ss_cold (VOUT
       0.65 V); rows at both outputs.
     - rows usp_vin, usp_shunt_floor and usp_pair, every corner.
   * - OV-4
     - The sensed shunt current carries COUT's current, so the USP loop's gain is flat above
       7 to 18 kHz, at 14 to 18 dB where the phase passes 180 degrees near 300 to 400 kHz. With
       a 50 kohm injector at ss_cold, 80 mA into 24 ohm, the macro never regulated (a 330 kHz
       limit cycle, shunt 0 to 117 mA).
     - serious
     - Detector copy at an eighth of a Mr unit against 240 nA, 39 pF integrator, 1.5 Mohm and
       20 pF low-pass before the injector, integrator node held just above the injector's
       threshold in regulation. Three recorded attempts on the gain margin
       (runs/protections_attempts.csv). The cost is an entry of 150 to 200 us.
     - rows usp_gain_margin (10 dB) and usp_phase_margin (45 degrees) at 9 and 12 ohm, both
       outputs; usp_ripple; the 24 ohm case is a window of the usp bench.
   * - OV-5
     - A plain two-stage clamp is too slow for a 100 to 240 mA step with 1 us edges: VIN
       peaks at 2.195 V at ff_hot and 2.030 V at ss_cold, because G rides up with the array's
       Cgs and the clamp carries 1 mA at the edge's end. Five times the bias gave 2.061 V.
     - serious
     - Capacitors across the divider in its ratio, 0.1 pF at the first stage's output to
       AGND, an lvt output stage into a diode node that drives the clamp through 1:952.
       Three recorded attempts (runs/ovp_attempts.csv). The disconnection bench's switch has
       1 us edges.
     - rows ovp_step_peak and ovp_open_peak (2.0 V), ovp_held and ovp_open_held (1.95 V),
       ovp_stability, every corner.
   * - OV-6
     - The clamp's onset spreads 14.1 mV at VIN over 30 samples, and one sample conducts at
       1.891 V.
     - serious
     - Pair 16/8 and mirror 16/4: onset sigma 1.37 mV at the tap.
     - rows ovp_onset_spread (2 mV), ovp_off_mismatch and ovp_full_mismatch (30 samples at
       tt), ovp_off at every corner.
   * - OV-7
     - The overload row as first written compared VIN with VOFS + 4 ohm x I, which the
       macro misses by 64 mV at ss_cold in range, because R3 moves with the corner.
     - minor
     - VIN in overload is compared with the same macro's VIN at the same chain current in
       range.
     - row usp_vin, every corner.

Cases that came out sound in that review, by simulation unless marked: power-up and a 5 us
outage with all three sketched blocks at ss_cold and ff_hot (VIN at most 1.850 V, overshoot at
most 5.3 %, the chain-out hold tripped and released); overload entry and exit at ss_cold with
the injector of the plan; the sense finger's draw on the law and the share (by hand); the
overhead at tt (541.5 uA); the regulator while the clamp holds VIN (M4 at 209 mA, VOUT within
3.3 mV); the clamp device's leakage at 105 C (13 nA).

Review of the protections at every corner
------------------------------------------

The macro as landed with its protections was run at corners beyond CI's, each bench once, and
a copy with the under-shunt injector's output on a dummy load separated the protection's share
of each figure. Slow NMOS with fast PMOS at 105 C (fs_hot) then joined the lock. Figures
after the fix come from hand runs of ``signoff sim`` on 2026-12-23 (schematic with the
extracted core) unless the CI record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - The under-shunt injector leaks into FB in regulation: static error -8.57 mV at ff_hot
       and -16.8 mV at fs_hot, against 0.66 and 4.90 mV with its output disconnected. At
       fs_hot the lvt PMOS threshold is 0.17 V and the hold sat only 19 mV over the
       replica's gate, so the 80/2 injector carried 0.31 to 0.41 uA (up to 21.6 mV of VOUT).
     - serious
     - A 2.4 uA dead zone between the injector and FB (3.3 uA at fs_hot), then a cascoded
       mirror of gain 2 into a standard-threshold PMOS mirror into FB; a narrower injector
       (10/2, 20 kohm) whose threshold sits 0.2 V or more under VIN at fs_hot. Reviewed as
       US before it was built. Static error 3.25, 6.27, 0.64 and 4.90 mV at tt, ss_cold,
       ff_hot and fs_hot; the protection's share of VOUT at most 0.016 mV.
     - new row usp_off (at most 1 mV), static_error at every corner.
   * - R5-2
     - With 80 mA and 60 mA of load COUT charges for about 60 us with the shunt off, the
       detector integrates and lifts FB: VOUT 30 mV low at 80 us and 11 mV low at 200 us
       (ff_hot), 16.8 mV low at 200 us at fs, 105 C, res and cap high.
     - serious
     - The dead zone of R5-1 covers the injector's excursion at power-up (1 uA at fs_hot):
       U's fall leaves the narrow injector 0.35 to 0.42 V short of the gate drive it needs
       to pass the dead zone. The capacitor from VOUT to U that was proposed for this was
       dropped (US-1, US-4). VOUT within 0.6 to 6.2 mV of its setting from 100 us on, every
       case and corner, and 0.75 to 2.3 mV at fs, 105 C, res and cap high.
     - new row powerup_settle (within 15 mV from 100 us), every corner; the usp rows.
   * - R5-3
     - The overvoltage clamp draws 3.2 mA at 1.90 V at fs_hot: at 1.90 V its first stage is
       near balance, O1 sits 0.17 to 0.26 V under VIN, and the lvt output stage carries more
       than its 2 uA sink.
     - serious
     - Standard-threshold output stage (pfet_01v8 4/0.25), feed-forward capacitors sized
       with the input pair's gate load, 0.16 pF at O1, a pair of 32/4 on 4.2 uA and a
       divider of half the current. 6.56, 5.90, 7.12 and 6.66 uA at 1.90 V at the four
       corners, at most 7.41 uA at the crossings.
     - row ovp_off, every corner; ovp_off_mismatch at tt, ff_hot and fs_hot (1.9095 to
       1.9109 V).
   * - R5-4
     - ovp_step_peak at 2.0033 V (ss_hot) and 2.0062 V (ff_cold), and 1.9969 V at tt.
     - serious
     - The tap now leads a fast rise by 13 to 21 %, so the clamp comes in about 30 mV
       earlier. Worst peak 1.9803 V over the locked corners and 1.9817 V over the crossings
       (runs/crossings.md).
     - row ovp_step_peak, every corner; ovpstep and ovppar in ``make crossings``.
   * - R5-5
     - VOUT dips 40 to 68 mV when the chain steps back from 240 to 100 mA, and the remaining
       macro's VOUT falls 100 mV at a partner's reconnection (fs_hot). The pass current
       follows the chain at once, but VIN reaches the law's value only as fast as A1 moves
       G, and for about a microsecond the comparison holds the shunt at its 240 mA level.
       At the reconnection the partner powers up and takes 170 to 190 mA of the chain for
       about 4 us. The step up overshoots by the same lag (52 mV at tt).
     - serious
     - Not mended. Three attempts (runs/dip_attempts.csv): compensation, a capacitor from
       VIN to H, and an undershoot output on the power-up clamp, reviewed as UC. Mending it
       needs G to follow the chain faster than the voltage loop allows, and the partner's
       inrush limited to its law during power-up, each a new loop.
     - rows ovp_step_vout and ovp_open_vout (within 50 mV), pending with their figures.
   * - R5-6
     - The voltage and shunt loops keep 43.1 and 43.8 degrees at fs_hot, with or without the
       protection; the gain there is about 4 dB under ss_cold's and the crossover (316 kHz)
       falls near the two lag-lead zeros.
     - serious
     - A1's lag-lead capacitor 40 to 50 pF and H's 80 to 100 pF, which move both zeros down
       without raising the gain above them (runs/loop_attempts.csv). 50.0 and 50.7 degrees at
       fs_hot, 57.5 at ss_cold; the loop with VIN held keeps 48.4 degrees at ff and -40 C.
     - rows stability_voltage, stability_shunt and stability_parallel, every corner.
   * - R5-7
     - The monitor's ratio spreads 6.5 % at 10 mA of shunt: the output copy is one 8/1 lvt
       unit at 1 uA in weak inversion.
     - minor
     - Mr and Mout units of 16/8, the detector copy Mu resized against the knee: 4.14 % (30
       samples at tt) on its own branch, 4.44 % merged with the under-shunt change (CI run of
       2026-12-23 at commit 685f81d), 4.27 % with the shunt device drawn (CI run at commit
       7202bad). What is left is the sense finger (about 4.2 % alone); 2 % would need
       about six times its area, that is more sense fingers (whose current bypasses the law)
       or a rotating sense role, and is not built.
     - stretch row monitor_ratio_sigma; monitor_ratio at every corner; runs/monitor_attempts.csv.

Review of the under-shunt change
--------------------------------

The change first proposed for R5-1 and R5-2 (a dead zone through a mirror into FB, and a
capacitor from VOUT to the integrating node U so that COUT's charging current would count as
surplus) was given to a fresh reviewer with the specification. The reviewer built a prototype
(30 pF, a 1 uA sink, mirrors of gain 1) and ran it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - US-1
     - The capacitor responds to VOUT - VIN, not to COUT's current: at the chain's start VIN
       jumps while VOUT stays near 0, U is pushed 0.45 V under VIN, and at fs, 105 C, res and
       cap high VOUT was 29 mV low at 100 us.
     - serious
     - The capacitor was dropped; the dead zone covers power-up.
     - row powerup_settle.
   * - US-2
     - The mirror's PMOS sources on VIN open a path from VIN to FB that bypasses the
       integrator: the overload loop at ss_cold had -17 degrees and -5.8 dB.
     - serious
     - Cascodes on Mn2 (gate on IB_CMP) and on Mp2 (lvt, gate on Mp1's diode node). 16.6 dB
       at ss_cold with the first Mr; 13.4 dB or more with the final monitor.
     - rows usp_gain_margin and usp_phase_margin, every corner.
   * - US-3
     - At fs_hot Mu worked in triode with U within 40 to 60 mV of VIN, so the knee in
       regulation rose past the monitor's 10 mA point and the monitor's hold bench found no
       operating point there.
     - serious
     - A narrower injector, so that its threshold, and with it the hold, sits 0.2 V or more
       under VIN, and an lvt knee reference that does not follow IB_CMP's 39 % rise at
       fs_hot. Knee in regulation 7.9 to 8.5 mA at fs_hot (hand operating points).
     - row monitor_hold_stability at every corner (its 10 mA point); usp_knee at tt.
   * - US-4
     - With the capacitor U integrates on 69 pF, the overload's entry slows, and VOUT is
       still settling in the late window (11.4 mV peak to peak at tt).
     - serious
     - The capacitor was dropped.
     - row usp_ripple.
   * - US-5
     - Reach at ss_cold, 9 ohm: with a 2 uA sink and gain 1 the injector needs 23.6 uA, U falls
       to 0.11 V and the held shunt to 3.95 mA.
     - minor
     - Mirror gain 2 (1.8 in the circuit); the injector needs 15 uA. Held shunt 7.3 mA or
       more at every corner.
     - usploop's held shunt; usp_shunt_floor.
   * - US-6
     - A new VOUT port would break the model's monitor deck.
     - minor
     - No port was added.
     - model bench at every corner.

Review of the undershoot output
-------------------------------

For R5-5 an undershoot output on the power-up clamp (a second difference from its input pair,
pulling H down when FB falls under VREF) and a leak canceller on its lvt output were given to a
fresh reviewer with the specification and the prototype's figures. The reviewer ran the
prototype with 30 to 250 fixed seeds.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - UC-1
     - The undershoot output's onset (100 nA) sits 5.5 to 8.2 mV under VREF with a sigma of
       3.0 to 3.5 mV, so its mean plus three sigma lies 1.3 to 3.2 mV over VREF while A1
       holds FB at -0.3 to +3.1 mV: 4 of 250 samples conduct in regulation at ff_hot.
     - serious
     - Not built.
     - runs/dip_attempts.csv.
   * - UC-2
     - A dead zone wide enough to clear mismatch leaves the return dip 53 mV at ss_cold.
     - serious
     - Not built.
     - runs/dip_attempts.csv.
   * - UC-3
     - The step up overshoots 52 mV at tt, which the undershoot output does not touch.
     - serious
     - Not mended (R5-5).
     - row ovp_step_vout, pending.
   * - UC-4
     - At a partner's reconnection the remaining macro still reads -61 and +59 mV at fs_hot,
       because the partner's inrush leaves it 10 mA, and A3 alone takes H to 0.11 V.
     - serious
     - Not mended (R5-5).
     - row ovp_open_vout, pending.
   * - UC-5
     - The step's VIN peak at ss_cold rose 6 to 18 mV with the prototype.
     - minor
     - Not built.
     - row ovp_step_peak.
   * - UC-6
     - The output's own NMOS leaks 25 nA at ff_hot, so an onset read at 100 nA would read
       leakage.
     - minor
     - Not built.
     - none.

The leak canceller was found sound (net current into H -30 nA with a sigma of 11 nA over 40
samples at fs_hot, 0.12 mV on VIN) and was built: clamp_onset reads 8.6, 6.9, 9.6 and 9.9 mV
at mean less three sigma at tt, ss_cold, ff_hot and fs_hot in the review's runs.

Found with the drawn power blocks
---------------------------------

The shunt device, R3 with the FVF's input pair and the overvoltage clamp were drawn as leaves
with their own configurations. No block or loop changed, so no reviewer's reading came first.
These cases came out of drawing them, each by the leaf's own bench or script and the macro
benches at the four corners (schematic with the extracted leaves, hand runs of ``signoff sim``
on 2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - PB-1
     - A drawn leaf inside a cell that signoff lists is simulated from its schematic, so the
       first runs with the shunt device, R3 and the clamp drawn simulated none of them.
     - serious
     - tolmir_m4 and tolmir_ovp_clamp instantiated in tolmir_open; tolmir_r3 unlisted and
       included by cells/tolmir.spice. The netlists of each run hold the three extractions.
     - every macro bench; the CI record's netlists.
   * - PB-2
     - The overvoltage clamp's 0.42/0.15 replica lies in another width bin than its 10/0.15
       fingers, so the mirror drawn as 1:952 reads 979 to 21150.
     - minor
     - Not mended: the amplifier's loop sets CG, and no macro row misses. A replica in the
       fingers' bin is a new mirror ratio.
     - rows ovp_clamp_ratio_* at each corner; signoff/pending.
   * - PB-3
     - Equal contacts on every strip of the shunt row would put the sense finger about 2 % off
       at 250 mA through the licon resistance, which the capacitance-only extraction hides.
     - serious
     - Contacts only beside live gates; the script solves the straps and stops over 0.5 %
       (0.30 % drawn).
     - the script's strap solve in ``make layout``; m4_sense_ratio.
   * - PB-4
     - The input pair's end fingers on LOAD_X cost the FVF loop 1.3 to 1.6 degrees.
     - minor
     - End fingers on LOAD_OFS (D B A A B D).
     - stability_fvf at every corner; the fvfloop crossing (46.9 degrees at ss, -40 C, res and
       cap high).

The macro was then run through slow chain ramps from zero, deep overloads and long chain
outages (R6).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6-1
     - ss_cold, chain ramped from zero in 1 ms into 40 ohm: A4's NMOS pair starves under
       0.7 V, the protection loses the monitor and VOUT stays at 0.
     - serious
     - PMOS pair in A4; the injector supplied through half a pass unit on G.
     - slowramp_vout, slowramp_vin, overload_vout and overload_vin at every corner.
   * - R6-2
     - ss_cold, 120 mA back after 1 ms out: the hold's replica lets go while VIN is still
       rising, G is dragged to 0.79 V and VIN peaks at 2.13 V.
     - serious
     - The hold is latched until the clamp's enable ends it.
     - outage_vin_peak at every corner, 0.3 to 3 ms, both outputs.

Each change was read by a fresh reviewer with the specification before it was kept, LG for
R6-1 and LH for R6-2.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LG-1
     - ss_cold, 80 mA into 6 ohm: the injector's supply drops 43 to 69 mV and the shunt held
       falls from 5.45 and 4.38 mA to 3.83 and 2.33 mA (1.2 and 1.0 V).
     - minor
     - Not mended: a whole pass unit held 3.52 to 7.08 mA but passed more than the dead zone
       with the array off at ff_hot, and that equilibrium returned.
     - usp_shunt_floor at 9 and 12 ohm; runs/usp_recovery_attempts.csv.
   * - LG-2
     - 200 mA demanded at 80 mA: the protection never takes over, the shunt is off and VIN
       falls to 1.107 to 1.341 V, because the mirror into FB runs in triode there. This
       predates the change.
     - minor
     - Not mended: a change of the protection's reach. The macro returns within 6.3 mV.
     - the overload bench's printed over_shunt_ma and over_vin_v; signoff/pending.


.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LH-1
     - ss_cold, chain ramped from 0 to 80 mA in 500 us into 12 ohm at 1.2 V: VOUT stays at
       0.170 V with the shunt taking 66 mA, with and without the latch.
     - serious
     - R6-1, read on a copy without it. With it the same deck settles at 0.864 V, and at
       0.720 V into 10 ohm at 1.0 V, where the load takes the chain less the knee.
     - slowramp_vout and overload_vout at every corner.
   * - LH-2
     - A partner's reconnection at 200 mA: the reconnected macro stays held until its FB
       nears VREF, and at ff_hot the remaining macro's own hold sets. The remaining macro's
       dip reads -92.2 mV at ss_cold (-85.6 before) and -88.1 mV at ff_hot (-114.2 before).
     - minor
     - Not mended: the row is already unmet (R5-5), and keeping the hold out of a regulating
       macro is a change of its trip.
     - ovp_open_vout, on signoff/pending.
