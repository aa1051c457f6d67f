Design failures
===============

Each failure met while the design was brought up, with its cause and the fix. Figures are
from hand runs of the schematic at tt unless a corner is named or the drawn core is.

Capacitors a fraction of their drawn size
-----------------------------------------
The first loop runs crossed over at 2.7 MHz with the phase past -200 degrees. The kit's
sky130_fd_pr__cap_mim_m3_1 takes ``mult`` only into its mismatch term, so the lag-lead
capacitors drawn as 20 x 20 um with ``mult=25`` were 0.8 pF instead of 20 pF. Every MIM
capacitor is now one device sized by w and l, and a one-line AC check confirmed 2.0 fF/um2.

Two-stage A1 ran away with VIN
------------------------------
A1 was first a 5T stage followed by a PMOS common-source stage. Its output then moves with
VIN, and under current feed VIN follows G, so the path VIN, A, G, VIN closed a positive loop
and VIN ran to 7 V during power-up. A1 is now a single 5T stage, whose output follows its
NMOS pair and not the supply, and its gain of about 76 is enough for the static error.

G dragged up by the pass array at the end of power-up
-----------------------------------------------------
With a 20 uA buffer sink, G followed VIN through the array's 0.35 nF Cgs once the array
entered triode, the array turned off and VIN ran away. The sink is now 80 uA, which holds G
while VIN rises at 0.1 V/us.

VIN spike at the first edge of the chain current
------------------------------------------------
Before anything conducts, the first few mA of chain current charged VIN's small capacitance
to 12 V, because G rose with VIN and the 1 uA detector pull-up could not turn the G
pull-down on in time. The G pull-down is now 60 um wide, a 0.8 pF capacitor from VIN kicks
the detector node up with the first volt, and VIN stays under 1.4 V at that edge.

Operating points that did not converge
--------------------------------------
With a current source at VIN, ngspice's operating point failed at 80 mA with 60 mA of load
and fell back to a wrong transient state (VOUT near 0.65 V). The operating-point benches
now drive VIN from a source that is trimmed by secant steps until the input current is
right, through a 1 GH inductor that keeps the feed a current source for AC and transients.
A trim that misses by more than 0.2 % voids the run.

Phase margin of 13 degrees at 20 mA of shunt current
----------------------------------------------------
M4's transconductance falls with the shunt current, and at 80 mA in with 60 mA of load the
crossover landed in the phase dip between the two lag poles and their zeros. The zeros were
moved down (40 pF at A1's output, 80 pF at H, A1's lead resistor raised to 40 kohm) and the
worst margin rose to 53 degrees at ss_cold.

FVF loop with 28 degrees inside the macro
-----------------------------------------
The flipped-voltage follower had 60 degrees alone, but inside the macro its return path
also runs through the regulator and its crossover moved to 4.5 MHz. A lead resistor in
series with its capacitor put a zero there. The divider's feed-forward capacitor (below)
later lifted the crossover to 7.6 MHz and the margin fell to 40 degrees. A larger capacitor
restored the margin but slowed Iref, and VIN then peaked at 1.975 V at ff_hot during
power-up, because H only rises once Iref catches up. The real limit was the amplifier's
PMOS mirrors, long devices at 2.5 uA with poles near 6 MHz. Doubling the amplifier tail to
10 uA moved them up, and the loop now has at least 49.7 degrees with the 10.4 pF and
4 kohm compensation, while VIN peaks at 1.92 V. Four times the tail gave more margin but a
systematic X - VOFS of -5.3 mV at ss_cold, over its 5 mV budget.

Parallel-mode margin of 39 degrees
----------------------------------
With VIN held, as by a second macro on the chain, the gate buffer drives the whole Cgs (a
pole near 1 MHz) and the sense unit, not R3, carries the signal, so the loop gain is about
four times higher. A 3 pF feed-forward capacitor across the upper divider put a zero near
1.8 MHz and the margin rose to 50 degrees at ff_hot. Raising A1's gain to cut the power-up
overshoot lowers it again, so that trade is still open.

Equaliser offset
----------------
The equaliser residual had a sigma of 6.6 mV under mismatch, from 4 um2 loads. Its loads
and mirrors are now 32 um2 and the sigma is 1.7 mV. The longer loads lowered the mirror
poles below the loop's 55 MHz crossover, and the margin went to -16 degrees until the
compensation capacitor on the cascode gate was raised from 0.2 to 2.1 pF.

Divider mismatch
----------------
The output error had a sigma near 7 mV under mismatch, mostly from the divider, whose
3.2 um2 units mismatch by about 1 %. The units are now 1.41 x 42.25 um and the sigma is
2.5 mV.

FVF input pair in triode at ss_cold
-----------------------------------
The FVF's 6/4 lvt loads needed a VSG of 0.99 V at ss_cold, which left the input pair 0.11 V
of VDS with VIN at 1.5 V and X at VOFS, and the pair ran in triode at 80 mA. Loads of 12/2
bring the VSG to 0.83 V and the pair's margin to 122 mV, and the FVF loop margin rose from
49.7 to 59 degrees. Loads of 24/4 gave the same VSG, but their mirror poles fell near the
crossover and the margin dropped to 38 degrees at tt, so L stays at 2. The faster loads put
more of their threshold mismatch into X - VOFS (sharing sigma 1.38 %), which a 12/4 input
pair brought back to 1.28 %.

A1's tail at the edge of saturation
-----------------------------------
At ss_cold A1's tail had 3.9 mV of margin. In weak inversion at -40 C its VDSAT stops near
37 mV however wide the device gets, so width alone could not give 50 mV. Doubling the input
pair instead cost about 5.6 degrees in the loop with VIN held (45.1 degrees at ff_hot). The
fix is a 1.5 times wider pair, a tail of W/L 320 and A1's lead resistor cut from 33.8 to
30.8 kohm, which keeps that loop at 50.2 degrees. The lead resistor had measured 33.8 kohm,
not the 40 kohm its comment claimed.

Buffer-sink bias moved the floor of A
-------------------------------------
The buffer sink's diode stack left the bias outputs 1.4 mV of margin at ss_cold. A wider
diode and sink at L = 1 lost current to drain-induced barrier lowering at VDS = G (73 uA
at ss_cold), so both moved to L = 2. Widening the floor clamp four times along with the
diode lifted A's floor by 0.1 V and with it the start of G's climb at power-up. A 2 um
clamp holds the floor within 15 mV of where it was.

Latch-up spacing in the pass array
----------------------------------
The first array had an n-tap line under each 20 um diffusion row only, and Magic reported
p-diffusion more than 15 um from an n-tap (LU.3). An n-tap line now runs between every two
rows and over the top row, so no diffusion is more than about 10.4 um from a tap, at the same
21.5 um row pitch.

Contacts drawn in subcells
--------------------------
The script first placed its cut arrays as references to small subcells. Magic builds
contacts only from layers within one cell, so those cuts never joined the diffusion, and its
DRC then found wells with no tap joined to metal (nwell.4). The script now flattens the top
cell before writing the GDS. signoff flattens anyway, but the merged extraction reads the file
as written.

Notches in the VOUT plane
-------------------------
The met4 VIN islands on the outermost source columns cut notches into the edge of the VOUT
plane, below the minimum width and the wide-metal spacing. The plane now runs 1.6 um past the
outer strips, so every hole lies inside it.

Crowded stubs in the equaliser
------------------------------
A via1 on the 0.23 um met1 of a tap line lacked enclosure, and two stubs of one net 0.2 um
apart crowded their via2 cuts. Every stub now gets a met1 pad under its via1, and the
script's clash check also rejects stubs of one net closer than 0.45 um.

Power-up overshoot
------------------
When VOUT reaches its setting, A1 must lift G by 0.37 to 0.55 V before VIN reaches the law
and the comparison lets H rise, and H then needs about half a microsecond more. VOUT rises
at 0.07 V/us meanwhile and overshot by 15 % at first. A floor on A1's output, a replica of
the buffer's VGS, brought the worst case to 15.6 % at ff_hot and 9.2 % at ss_cold, and two
changes of the lag-lead networks cost too much phase margin (runs/powerup_overshoot.csv).
A soft-start current injected into FB was dropped in review, because the current depended on
VIN and ran VIN to 2.5 V. The clamp of tolmir_clamp brought the worst case to 7.1 % (8.1 %
after its onset was raised, below).

Comparator clamp cycled
-----------------------
The clamp was first a comparator with hysteresis driving a PMOS into H. Each trip drove H
towards VIN, M4 pulled VOUT under the release level, partly through the ESR, and in a no-load
outage at tt it cycled with a 0.4 us period for about 5 us. It is now a current-mode
amplifier with a defined gain, so it holds VOUT 4 to 6 % over its setting until A3 takes H
over.

Ringing at the handover to A3
-----------------------------
With an output mirror gain of 100 (6 to 10 mS from FB to H), the clamp and A1's path rang at
11 MHz while VIN reached the law and A3 took H over, and VIN swung 90 to 140 mV at tt and
ss_cold with 120 mA and no load. A low-pass on the clamp's input or a capacitor on its output
mirror made it worse or only moved it. A gain of 70 removed it.

VIN spike after a chain outage
------------------------------
When the chain stops, VIN falls to VOUT while G stays near AGND, so the array sits about
0.9 V short of its working gate drive. The returning current then dragged G up through the
array's Cgs and VIN reached 2.08 V (tt) and 2.19 V (ss_cold). The bias survives the outage,
so the dead detector never rises. A fifth of a pass unit now watches the gate drive, and the
clamp block holds G and H low while it cannot carry 4 uA.

False operating points from the first hold
------------------------------------------
The first hold sat in tolmir_bias. With FB above VREF, A1's buffer drives G up while the
hold pulls it partway down, so the replica reads a low gate drive and keeps the hold on. The
static bench at ss_cold settled there, with output errors up to 0.83 V and missed current
trims. The hold is now enabled only while FB is under VREF, which the clamp's input pair
reports, and a 0.5 uA sink keeps that enable low when VIN is too low for the pair to work
(at ss_cold VIN fell to 0.56 V in an outage, the enable floated up and VIN reached 1.93 V on
return).

Hold released as the chain returns
----------------------------------
After 1 ms without the chain at ss_cold, VIN had sagged to 0.74 V and VOUT to 0.91 V. The bias
still ran, so its pull-downs were off, and the hold's gate drive followed VIN at 0.69 V. With
G held at AGND the replica saw the whole of the rising VIN as gate drive and released the hold
within 0.25 us of the chain's return, while VIN was still rising. G was dragged to 0.79 V and
VIN reached 2.12 V until A1's follower pulled G back about 1 us later. After shorter outages
VIN stays near VOUT and hardly has to rise, and after 3 ms the bias has stopped, so its own
pull-downs hold G as at power-up. Only outages near 1 ms failed: 2.12 V at ss_cold, 1.91 V at
tt and -40 C and 2.04 V at ss and -40 C with res and cap high (outage bench, schematic with the
drawn cells extracted). The hold is now latched by a small NMOS that keeps the replica's
output low while the hold is on, so only the clamp's enable ends it, once FB nears VREF. At
ss_cold VIN then waits near 1.4 V for about 2.5 us while VOUT recharges, and after 0.3 to 3 ms
outages it peaks where it regulates (at most 1.647 V at ss_cold).

Clamp onset too close to A1's offset
------------------------------------
A1 holds FB up to 3.1 mV over VREF at ss_cold, and under mismatch the clamp's onset came
within that in 3 of 140 samples, feeding 1.3 to 2.3 uA into H in regulation and shifting the
law by up to 2.9 %. The FB side of its pair is now 10 % narrower than the VREF side and its
dead zone is 0.5 uA, which puts the onset at 14.2 mV at ss_cold with a sigma of 2.9 mV. The
project row clamp_onset holds the mean less three sigma at 4 mV or more.

Parallel-mode margin at ff and -40 C
------------------------------------
The crossings run found the loop with VIN held at 44.73 degrees at ff and -40 C. A1's lead
resistor also sets a pole with the capacitance at A, so it was cut from 31 to 28 kohm, which
gave 48.3 degrees there and took the voltage loop at ss_cold from 54.6 to 49.7 degrees. A
larger feed-forward capacitor on the divider (3.5 pF) made the held-VIN margin worse, 42.5
degrees.

Pass-array fit with 37 % error
------------------------------
The model's power-up first fitted the pass array with an alpha-power law (saturation current
as a power of the overdrive, with a quadratic triode region). Over the table that the model
bench sweeps (VSG 0.9 to 1.5 V, currents of 2 mA to 0.3 A), its relative error was 37 % rms at
tt, because the array at power-up works near threshold, where that law has no weak-inversion
tail. The fit is now the EKV form, forward less reverse current with a slope factor, which
holds 2.4 to 4.2 % rms over the three corners.

Power-up overshoot read 4 points high by the model
--------------------------------------------------
The first power-up model turned the shunt on through A3 alone, at the speed of the block bench
in which A3 pulls H up with its 40 uA standing current (0.33 to 0.84 us to reach 10 to
120 mA). It read 9.9 % of overshoot at tt for 120 mA without load, where the transistors give
6.0 %. In the circuit the clamp drives H long before A1 has lifted G, and H charges fast
because Rz keeps Cc off it at first. The model bench now also turns the shunt on through the
clamp (FB stepped to twice the clamp's onset against A3 holding H down, 0.05 to 0.09 us), and
the model takes whichever path turns the shunt on first. It now reads 4.9 % in that case.

A1's power-up delay missed at ff_hot
------------------------------------
The model bench's A1 transient ran 4 us, and at ff_hot G had only reached 0.46 V of the
0.51 V it needs at 80 mA, so the measure failed and voided the run. A1 slews its lag-lead
capacitor with a tail current that is lowest there. The transient now runs 12 us.

Clamp turn-on never reached in one mismatch sample
--------------------------------------------------
The first sampled run of the model bench (30 fixed-seed samples at tt) lost sample 13: with the
clamp's FB at twice its nominal onset, that sample's clamp did not overcome A3 holding H down,
the shunt never turned on, and the measure of its turn-on time failed. This is the case in
which power-up waits for A1 to lift G. The bench now reads 1000 us for a level that the
shunt does not reach within the run, and the model then turns the shunt on through A3.

Multiplied devices drew one unit's mismatch
-------------------------------------------
The kit divides each mismatch term by sqrt(l w mult), takes mult nowhere else, and defaults
it to 1. The pass array written as m=1000 and the shunt device as m=100 therefore drew the
mismatch of one unit, and every merged device of the drawn core (M=2000 for the array, M=2
for the sense unit, M=4 for the cascode) drew that of one finger. Every multiplied kit device
in the cells now has mult equal to m, and ``make layout`` writes mult equal to M beside each
merged device. ``make mult-check`` shows the spread of a multiplied pass unit falling as
1/sqrt(N) up to N = 1000, and as one unit's with m alone. On the drawn core at tt the sharing
sigma over 30 samples fell from 1.37 % to 1.15 %, and the static error's stayed at 2.23 mV.

Saturation margins at the skewed corners
----------------------------------------
At slow NMOS with fast PMOS (the kit's fs), -40 C, res and cap low, the bias outputs that feed
IB_BUF kept 38.9 mV of saturation margin at 80 mA with 60 mA of load, against the project's
50 mV. The follower replica and the sink diode stacked IB_BUF two slow lvt VGS over AGND
(1.316 V), R3 at its low end put VIN at 1.513 V, and the fast PMOS outputs need a VDSAT of
0.158 V. The replica now runs at a quarter of the follower's current density (20/0.5 in place
of 5/0.5), which lowers IB_BUF by 64 to 84 mV over the corners and gives the outputs 103 mV
there. The floor clamp on A went from 2 to 3.5 um with it, so that A's floor at power-up moved
by less than 4 mV at every corner. The sink diode is unchanged and the sink still carries 77
to 78 uA at the three specified corners.

A1's tail had 47.7 mV at the same corner, because TAIL is VREF less the pair's VGS and the
slow NMOS has its highest threshold there. The pair's bodies now sit on TAIL in an isolated
p-well, which removes about 15 mV of body effect and gives the tail 62.9 mV. The loop with VIN
held lost 0.7 degrees at ff and -40 C (47.6 degrees), the voltage loop 0.2 degrees at fast
NMOS, slow PMOS, 105 C (46.1 degrees), and the voltage loop at ss_cold gained 0.6 degrees. A
1.5 times wider pair gave 59 mV and would have cost more in the loop with VIN held.

At fast NMOS with slow PMOS (sf), -40 C, res and cap low, the input pair of R3's amplifier had
45.5 mV, because its slow lvt loads needed 0.88 V of VSG under the same low VIN. Loads of 15/2
in place of 12/2 give the pair 62.4 mV and cost the FVF loop 0.9 degrees at ff_hot (60.0
degrees). Loads of 18/2 gave 76 mV for 2.1 degrees.

Monitor hold off by 22 mV at ff_hot
-----------------------------------
A4 was first a 5T stage with 4/4 lvt loads. At ff_hot, 80 mA with 70 mA of load, Mr needs
only 0.29 V of VSG, and the loads at 1.25 uA/um sat at 0.79 V with 0.47 V of VDSAT, so A4's
output device ran in triode and MSNS stood 22 mV over VOUT (monitor ratio -1.6 %). At
ss_cold the opposite end bites: Mr needs 0.92 V of VSG at 120 mA, which leaves a 5T output
device no VDS. A4 is now a symmetric OTA with 20/1 lvt loads (0.25 uA/um), whose output swings
to within about 0.15 V of either rail. About 12 mV of hold error is left at ff_hot.

Under-shunt injector leaking at ff_hot, too weak at ss_cold
-----------------------------------------------------------
An lvt injector held off by U near VIN leaked 50 to 85 nA at ff_hot (2.5 mV off VOUT at
1.2 V), and a standard-VT pfet_01v8 in its place needed 0.82 V of VSG at 0.5 uA at tt and
could not reach 18 uA from VIN at ss_cold. The injector stays lvt at L = 2, held by a
replica clamp in regulation. Near the knee the hold cannot help at ff_hot, because the lvt
replica needs under 0.1 V of VSG there and U can rise no higher than VIN. At 10 mA of shunt
(80 mA in, 69 mA of load) the injector carries about 0.5 uA and VOUT is 19 mV low. A
replica five times the injector at 0.13 uA, and the injector and replica at L = 4, were
tried by hand and left VOUT 17.5 and 18.7 mV low, so the first cut keeps the smaller
replica. In the load range (19 mA of shunt and more) the static bench at ff_hot reads
-2.1 to -8.6 mV of output error, against -0.6 to +0.6 mV before the injector was added,
which is within the 15 mV row but no longer small.

Under-shunt low-pass on Mu's gate delayed the copy
--------------------------------------------------
The low-pass that rolls the loop off near the voltage loop's 200 kHz peak was first put on
Mu's gate (1.5 Mohm, 20 pF). When the operating point failed and ngspice fell back to a
transient one, Mu lagged Mr by 30 us, U fell and all four macros of the usp bench started
near 0.7 V out with the shunt at 50 to 80 mA. The low-pass now sits between U and the
injector's gate, so Mu follows Mr at once, and the usp bench powers up from zero instead of
relying on the operating point.

Overvoltage clamp cycling at 55 MHz
-----------------------------------
The first overvoltage clamp had no capacitor on its first stage's output, and its loop at
240 mA crossed over at 55 MHz with -33 degrees of margin (tt). In a hand run of the 100 to
240 mA step at ss_cold the clamp swung between off and fully on, pulled VIN down to 1.65 V
each time, and VIN reached 2.8 V. A capacitor of 0.1 to 0.24 pF there brings the crossover
to about 2 MHz.

Overvoltage clamp on in regulation at ff_hot
--------------------------------------------
With an lvt output stage, the first stage's mirror (4/8, strong inversion) stayed in its
triode region while the pair was only partly steered, so the stage's output sat 0.17 to
0.32 V under VIN between 1.80 and 1.90 V at ff_hot, where the lvt threshold is 0.1 V. The
clamp took 15 mA at 1.90 V. A 16/4 mirror in moderate inversion, a 2/0.5 output stage and a
2 uA sink ahead of the replica bring the whole cell to 8.0 uA at 1.90 V.

Pre-bias of the clamp's output stage
------------------------------------
We tried holding the output stage just under conduction in regulation by feeding the first
stage's mirror from a diode replica of the stage (1:40 and then 1:80), so that a fraction of
the swing would turn the clamp on. The first stage's output still drifts about 0.1 V with the
pair's balance between 1.80 and 1.90 V, so the stage's standing current grew tenfold across
that range and the cell drew 7.9 to 10.6 uA at 1.90 V, with no gain in the step's peak at
ff_hot (2.035 V). It was dropped.

Overvoltage clamp late at ff_hot
--------------------------------
At ff_hot the law reaches 1.925 V at 147 mA, so in a 100 to 240 mA step VIN passes the onset
a third of the way into the edge and climbs at about 0.5 V/us. With a standard-threshold
output stage the first stage's output had to fall about 0.9 V before the clamp conducted,
and VIN peaked at 2.09 V. An lvt stage with a 400 um clamp gave 2.006 V. The capacitor on
the first stage's output now goes to AGND rather than VIN, so a fast rise of VIN reaches the
stage's VSG directly, which gave 1.997 V at ff_hot but 2.002 V at tt. A first-stage tail of
4.0 uA in place of 3.2 uA brings the worst peak to 1.998 V at tt (runs/ovp_attempts.csv).

Slow return after power-up under the under-shunt protection
-----------------------------------------------------------
With the protection in, the powerup bench at ff_hot (80 mA, 60 mA load, 1.2 V) still had VOUT
29.7 mV low at 75 to 80 us, rising 0.37 mV/us. The shunt is off until VOUT reaches its setting,
so the protection's integrating node falls through power-up, and once the shunt carries its
19 mA the node climbs back at about 11 mV/us (0.45 uA into 39 pF) behind the 30 us low-pass.
The slow integrator is what keeps the protection's loop stable, so it was kept. The powerup
bench now runs to 200 us and takes its end figures and its ripple from 190 to 200 us, where
VOUT is 11 mV low at ff_hot and the ripple 0.52 mV. The model bench's macro run first lost
its trim at ss_cold, 160 mA, because its bisection started at 1.80 V and the law sits at
1.76 V there; it now starts at 1.55 V. With the planted fault of a 0.9 um sense unit the
secant trim of the lower currents then missed at ff_hot, where the faulted law puts 120 mA at
the clamp's onset, and the bench gave no figures, so the fault went uncaught in a CI run. The
macro is now trimmed by bisection at every current.

Loop margin at slow NMOS, fast PMOS and 105 C
---------------------------------------------
With fs_hot in the lock, the voltage and shunt loops kept 43.1 and 43.8 degrees at 80 mA with
60 mA of load (loop bench, 2026-12-22, schematic with the extracted core). The loop gain is
about 4 dB lower there than at ss_cold, mostly the shunt device's lower gm/ID at 105 C, so
the crossover falls to 316 kHz, close to the two lag-lead zeros near 140 kHz, where the phase
is still climbing from -180 degrees. A larger H lead resistor or divider feed-forward
capacitor raised the crossover and the margin there, but took the loop with VIN held to 31 to
40 degrees at ff and -40 C. Larger lag-lead capacitors (A1's 40 to 50 pF, H's 80 to 100 pF)
move both zeros down without raising the gain above them, and gave 50.0 and 50.7 degrees at
fs_hot, 57.5 degrees at ss_cold and 48.4 degrees with VIN held at ff and -40 C. The attempts
are in runs/loop_attempts.csv.

Overvoltage clamp conducting at 1.90 V at fast PMOS and 105 C
--------------------------------------------------------------
The clamp's dead zone assumed that its lvt output stage was nearly off with the first stage at
rest. At 1.90 V the first stage is close to balance and its mirror leaves O1 only 0.17 to
0.26 V under VIN, which turns on an lvt PMOS whose threshold is 0.17 V at fs and 105 C; the
stage carried 1.5 to 2 uA, past its 2 uA sink, and the clamp drew 3.2 mA. The output stage
is now a standard-threshold pfet_01v8 (4/0.25), which leaks under 0.1 uA there. The faster
stage then needed its feed-forward capacitors resized: they had been set in the divider's
ratio without the input pair's gate load, so the tap lagged a fast rise by 3.5 %. A first
cut with 0.05 pF at O1 crossed over at 22 MHz with 31 to 40 degrees at 240 mA, which the
ovploop bench caught; 0.16 pF at O1 mended it. The attempts are in runs/ovp_attempts.csv.

Power-up clamp's onset hidden by its own leak
---------------------------------------------
At fs_hot the clamp bench found no onset: the lvt output device (28/1) leaks 158 nA into H
with its gate at VIN, above the 100 nA at which the onset is read. An off copy of the device
now feeds a 1:1 NMOS mirror that takes the same current out of H, and the onset reads 9.9 mV
(mean less three sigma of 30 samples) at fs_hot.

Monitor units stacked in series
-------------------------------
To cut the output copy's mismatch without changing Mr's unit, Mout was first built as a 4 x 4
to 8 x 8 series-parallel array of 8/1 lvt units. Such an array carries 6.5 to 25 % less than
one unit, depending on corner, current and VSD, because the upper devices of a stack see
little VSD and lose the unit's drain-induced barrier lowering. Mr and Mout now use a longer
unit (16/8). The under-shunt protection's knee had depended on the same effect in its 1/1
detector copy: an eighth of the new unit (2/8) moved the knee to 16 mA, so the copy is now
sized against the knee. The kit's nfet mismatch at L = 0.15 is also about 1.4 times what
A/sqrt(WL) gives, which makes the sense finger the largest part of the monitor's remaining
spread. The attempts are in runs/monitor_attempts.csv.

VOUT's dip on the chain's return
--------------------------------
When the chain steps back from 240 to 100 mA, VOUT dips 40 to 68 mV. The pass current falls
with the chain at once, but VIN can reach the law's value only as fast as A1 moves G, and
for about a microsecond the comparison still reads Iref above Isense and holds the shunt at
its 240 mA level, so COUT supplies the difference. Compensation changes moved the dip between
67 and 78 mV at ss_cold, and a capacitor from VIN to H cost 6 to 9 degrees of loop margin
with no gain. An undershoot output on the power-up clamp, which pulls H down when FB falls
under VREF, held the return within 50 mV at every corner in hand runs, but under mismatch its
onset lay above VREF at every corner, and with a dead zone wide enough to clear mismatch the
dip was 53 mV at ss_cold. The step up overshoots 52 mV at tt by the same lag, and at a
partner's reconnection the partner's power-up takes the chain for about 4 us. None of it was
kept. The attempts are in runs/dip_attempts.csv.

Under-shunt protection's dead-zone mirror
-----------------------------------------
The mirror that carries the injector's current past its dead zone into FB first had its PMOS
copy's cascode gated on AGND. The copy's VSD then still followed VIN, VIN's motion reached FB
around the integrator, and the overload loop kept only 8.8 dB of gain margin at ss_cold. With
the lvt cascode's gate on the mirror's diode node it kept 16.6 dB. A mirror without the NMOS
cascode (its copy at L = 4) kept 12.6 dB, so the cascode stays. A first review prototype
without either cascode went unstable (-17 degrees at ss_cold, 9 ohm).

Under-shunt knee reference following the bias
---------------------------------------------
IB_CMP is 39 % over its typical value at fs_hot (9.98 uA at tt, 13.9 uA there), because the
constant-gm bias gives a current that rises with temperature over resistance. The knee
reference, a standard-threshold copy of the comparison diode, followed it to 310 nA and put the
knee in regulation at 10 mA, the monitor's lowest point. The reference is now a stack of lvt
devices against the standard diode, whose threshold gap takes most of that rise out (273 nA at
fs_hot, 247 nA at tt). It over-corrects at fast NMOS, slow PMOS and -40 C (306 nA).

Overvoltage clamp's replica in another width bin
------------------------------------------------
The clamp's mirror is drawn as 1:952, a 0.42/0.15 replica against 40 fingers of 10/0.15. The
kit's models put the narrow replica in another width bin, with a higher threshold, and the
leaf's own bench gives 979 (ff_hot, 100 mA) to 21150 (ss_cold, 10 uA) as the ratio. No macro
row misses, because the amplifier's loop sets CG, which only scales the loop's gain. The leaf's
rows hold each corner's and current's figure within 2 %, and a replica in the fingers' own bin
(a 10/0.15 finger at 1:40 with a larger output stage) is left for a later change.

Floating dummy poly in the clamp's row
--------------------------------------
The first drawing of the clamp left the dummy poly lines at both ends of the row and beside the
replica unconnected. Each became a net with capacitance only, the operating point's matrix was
singular and ngspice fell back to a transient at every corner. The dummy lines now run into the
gate bar on CG.

A drawn leaf under a listed parent
----------------------------------
With the clamp's leaf instantiated inside tolmir_ovp, which signoff also lists as a cell, the
benches simulated the leaf's schematic and left its extraction out. The leaf is instantiated at
the level above (cells/tolmir.spice) beside tolmir_ovp, and the same holds for the shunt device.
R3's leaf stays inside tolmir_r3, which is no longer listed and which cells/tolmir.spice
includes instead.

Contacts of the sense finger's strips
-------------------------------------
In the drawn shunt device a licon cut is 185 ohm. With the same contact columns on every strip,
the sense finger's one-finger strips would have sat some 4 mV from the shared strips at 250 mA,
a ratio error near 2 % that no simulation sees, because the extraction holds capacitance only.
The script found it in its strap solve before any run. Contact columns are now drawn only beside
live gates, so every live finger reaches the same contacts, and the solve gives 0.30 %.

Secant trim of the sense-ratio bench
------------------------------------
The first cut of the shunt device's own bench divided by the gate step once its secant trim had
converged, and ngspice stopped with "argument out of range for divide", so no corner gave a
figure. The step is now guarded as in the core's bench.

End fingers of the drawn input pair
-----------------------------------
The FVF's input pair was first drawn D A B B A D, with the off end fingers' drains on LOAD_X.
Their drain capacitance on the X side's diode node cost the FVF loop 1.3 to 1.6 degrees at every
corner (58.8 degrees at tt), and would have taken the crossing at ss, -40 C, res and cap high
under 45. Drawn D B A A B D, with the end fingers on LOAD_OFS, the loop keeps 61.0 degrees at tt
and 46.9 at that crossing. The attempts are in runs/r3_layout_attempts.csv.

A layout fault against a project extraction
-------------------------------------------
R3's cut-strap fault was first run with the leaf's own configuration simulating the merged
extraction (the extracted key). signoff refuses a project extraction that does not match the
schematic, so the row had no figure and the fault did not count as caught. The leaf's
configuration now simulates signoff's own extraction, which gives the same figure, and the
macro keeps the merged one.

Tap-ring corners in metal 1
---------------------------
The first R3 drawing put met1 on adjacent sides of each tap ring as separate strips, which left
notches at the corners that failed met1.2 in KLayout and Magic. One unbroken met1 ring fixed it.

Under-shunt protection blind under A4's input range
---------------------------------------------------
A chain ramped from zero in 1 ms into a resistor taking 30 mA at 1.2 V left the macro with VOUT
at 0 and VIN held by the overvoltage clamp at 1.929 V (ss_cold), and overloads at 80 mA to 130
or 200 mA for 500 us left VOUT 0.69 to 1.03 V under its setting after the load came back
(slowramp and overload benches, schematic with the drawn cells extracted). A slow ramp is an
overload for as long as the chain is under the load's demand, and a deep overload aims VOUT at
where the load takes the chain less the knee, 0.4 V and below. A4 held the sense finger's drain
with an NMOS pair, whose tail starved once VOUT fell under about 0.7 V. The sense drain then
went to 0, the monitor read no shunt current whatever M4 carried, and the protection kept FB
lifted. A4 now has a PMOS pair as well, folded onto the NMOS pair's loads, so the hold works
from VOUT near 0.

With that pair in, the operating point of the monitor's loop bench at ff_hot (80 mA, 69 mA
load) fell into a second state, with the array off, VOUT at 0, no shunt current and FB held
over VREF by the injector alone, and the bench's chain trim ran away. The state stands whatever
the monitor does, because nothing flows that it could see. The injector now draws its current
through half a pass unit on G, so it cannot hold FB up once the array is off. A whole unit, tried
for more reach into 6 ohm, still passed more than the dead zone at ff_hot with the array off,
and the second state came back. With half a unit every case of both benches returns within
6.3 mV at the four corners (CI run of 2026-12-23 at commit e97a86f), and the attempts are kept
in runs/usp_recovery_attempts.csv.
