# tolmir

tolmir is a shunt-LDO regulator macro for SKY130. A constant-current serial chain feeds it 80 to
120 mA at VIN, and it regulates VOUT to 1.2 V (TAP open) or 1.0 V (TAP tied to VOUT) for a load of
0 to 60 mA, shunting whatever the load leaves. Its input behaves as a 4 ohm resistor in series with
VOFS (1.25 V), so instances placed in parallel share the chain current evenly even when they make
different voltages. Everything runs from VIN, from -40 to 105 C. The design follows the shunt-LDO
principle of "An Integrated Shunt-LDO Regulator for Serial Powered Systems" (Karagounis et al.),
section III.

```
 chain ──► VIN ──┬───────────────┬───────────────────────────┬────────────────┐
 80-120 mA       │ R3 4 kohm     │ pass array, 1000 units    │ sense unit     │ bias, A1, A2, A3
 10 kohm, 1 us   │ res_high_po   │ pfet_01v8 2 x 20/1        │ 1 unit         │ run from VIN
                 │               │            G ◄────────────┤ S              │
 VOFS ─10k─► FVF ┤ X = VOFS      │            │              │ A2 ─► M3 lvt   │
                 │ Iref copy     ▼            │              ▼                │
                 │            VOUT ◄──────────┼──────────── Isense            │
                 └──► comparison node ◄──────────────────────┘                │
                      A3 ──► H ──► M4 shunt, VOUT to PGND; 80 pF + 14 kohm H to VOUT
 VREF ─10k─► A1 (5T OTA, lvt NMOS pair, lag-lead at A) ──► NMOS follower ──► G
 FB ◄── divider 1:2:3 on VOUT, TAP between the first two units, 3 pF VOUT to FB
 FB, VREF ──► clamp ──► H (power-up, 2.3 % over the setting); chain-out hold ──► G, H low
 H ──► sense finger (1/100 of M4) ◄── Mr from VIN, A4 holds its drain at VOUT ──► IMON = I_shunt/10000
 Mr copy ──► USP: under 6 to 8 mA of shunt it lifts FB, so A1 lowers VOUT until the shunt holds
 VIN ──► OVP: divider against VREF, clamps VIN to PGND from 1.92 V
 1 uF + 100 mohm on VOUT, off chip
```

A1 sets G, and because the chain fixes the pass current, VIN sits one VSG above G. R3 turns VIN -
VOFS into Iref, the sense unit gives Isense = I_pass/1000, and A3 drives the shunt device M4 until
the two are equal. The pass current is then k(VIN - VOFS)/R3 with k = 1000, which is the
shunt-LDO law, and A1 moves G, and with it VIN, Iref and the shunt current, until FB equals VREF.
Under current feed this is one loop, probed at two break points. When a second macro on the same
chain holds VIN, G drives the pass current directly, and the loop bench covers that case too.

At power-up G is held low and H at PGND until the bias runs, so the chain current less the load
charges COUT at up to 120 mV/us, and the loop needs 1.5 to 2 us to turn the shunt on once VOUT
reaches its setting. The clamp covers that gap. It is a current-mode amplifier from FB into H
that starts to conduct about 14 mV over VREF (2.3 % of the setting) and gives 100 uA some
30 to 40 mV over it, so the shunt takes the surplus as soon as VOUT passes its setting, until
A3 takes H over. Behind a 0.5 uA dead zone it is off in regulation, and an off copy of its
lvt output device takes that device's leak back out of H, which at fast PMOS and 105 C would
otherwise hide the onset. The same block holds G and H low while the chain is out: a fifth of
a pass unit watches the array's gate drive, and when it can no longer carry 4 uA with FB under
VREF, G and H are pulled low as at the first power-up. The hold is latched, and only the
enable from the clamp's pair ends it, once FB is within 7 to 22 mV of VREF. While G is held at
AGND the replica sees the whole of VIN as gate drive, so unlatched it would let go as soon as
the returning chain lifts VIN, and after about 1 ms out that was too early. Without the hold
the returning chain current drags G up through the array's gate capacitance and VIN passes
2 V. It covers the outages that the benches run, 5 us (powerup) and 0.3, 0.6, 1, 1.5 and 3 ms
(outage, both outputs at 120 mA), after each of which VIN peaks where it regulates. After some
3 ms out the bias has stopped as well, and its own pull-downs hold G as at power-up.

## Protections and monitor

Three blocks act beyond the law, as the regulators of the RD53B chips do ("Characterization and
verification of the Shunt-LDO regulator and its protection circuits for serial powering of the
ATLAS and CMS pixel detectors", sections 4 to 6).

The shunt-current monitor copies the shunt current to IMON. One more 20/0.15 finger beside the
100 fingers of M4 shares their gate and source, so it carries a hundredth of the shunt current.
Its drain must sit at M4's drain voltage for the ratio to hold over the shunt's range, so its
current comes from VIN through a wide PMOS (Mr) whose gate A4 drives until the finger's drain
equals VOUT. A4 has an NMOS and a PMOS input pair, because in an overload VOUT falls to 0.4 V and
below, where the NMOS pair alone starves and the protection below would lose the monitor. A unit of Mr, whose drain a cascode and A5 hold at the same voltage, sources
I_shunt / 10000 into IMON. The finger's current is shunt current that bypasses the pass array, so
the pin current is the law's plus I_shunt / 100, which moves VIN by up to 4.8 mV at 120 mA of
shunt, and the model carries it. When the shunt is drawn, the sense finger must sit at the
centre of the array inside dummies, because the RD53B monitor lost its ratio to STI stress on an
edge finger.

The under-shunt protection (USP) keeps the shunt conducting when the load asks for more than
the chain leaves. Without it the shunt current falls to zero, VIN falls toward VOUT and a
parallel macro takes more than its share. A 5/8 copy of Mr's 16/8 units feeds an integrating
node U against a reference of about 250 nA, so under a knee of 7 to 8 mA of shunt U falls and a
degenerated 10/2 PMOS lifts a current out of VIN. A 2.4 uA sink takes the first of it (the
dead zone, 3.3 uA at fs_hot), and what passes is mirrored twice, the second time by
standard-threshold PMOS that leak nothing, into FB. A1 then sees FB high and lowers VOUT until a
resistive load takes the chain current less the knee, and VIN stays on the law. The injector
draws its current through half a pass unit whose gate is on G, so nothing reaches FB once the
pass array is off. Without it the macro has a second equilibrium with the array off, VOUT at 0
and FB held over VREF by the protection alone. In regulation
U is held some 100 mV over the injector's threshold, and the injector's few nanoamps end in the
sink, so FB sees nothing of it (the project row usp_off, the injector's share of VOUT, under
0.02 mV at every CI corner). VREF is shared by every macro on a chip, so it is never pulled.
The sensed shunt current carries COUT's charging current as well, so the integrator is slow
(39 pF, and a 1.5 Mohm, 20 pF low-pass before the injector). It takes 150 to 200 us to take an
overload over, and VIN leaves the law for that long. Its reach ends between 130 and 200 mA of
demand at 80 mA of chain, because the mirror into FB runs out of headroom once VIN has fallen
to 1.1 to 1.35 V (overload bench). With 200 mA demanded the shunt stays off and VIN under the
law, and the output still returns once the load is back. A chain that ramps up slowly from
zero is an overload for as long as it is under the load's demand, and the macro comes out of it
regulating (rows slowramp_vout and slowramp_vin for ramps of 1 and 3 ms, and overload_vout and
overload_vin for overloads to 130 and 200 mA).

The overvoltage clamp (OVP) is a shunt regulator from VIN to PGND for chain currents above what
the law allows at 1.95 V (about 175 mA at tt, 147 mA at ff_hot), as when a parallel macro opens.
A res_high_po divider compares VIN with VREF in a two-stage amplifier whose standard-threshold
output stage, behind a 2 uA dead zone, drives a 400 um clamp device through a mirror drawn as
1:952. The kit's models give that mirror 979 to 21150 over the corners and currents, because
the 0.42 um replica lies in another width bin than the clamp's 10 um fingers, and the
amplifier's loop sets the clamp's gate whatever the ratio. Capacitors across the divider carry VIN's edges to the
amplifier at once. The clamp conducts 1 mA at about 1.92 V and draws well under 10 uA at 1.90 V.

## Ports

| Port | Kind | Range |
|---|---|---|
| VIN | power in | 1.45 to 1.90 V at 80 to 120 mA |
| VOUT | power out | 1.2 V or 1.0 V, 0 to 60 mA, 1 uF off chip with 100 mohm in series, its ESR included; a lower ESR needs a series resistor that makes up 100 mohm, because the loop's margins rest on it |
| TAP | strap | open for 1.2 V, tied to VOUT for 1.0 V |
| VREF | input | 0.6 V through 10 kohm, gate only |
| VOFS | input | 1.25 V through 10 kohm, gate only |
| AGND | ground | every return but the shunt's and the clamp's |
| PGND | power return | source of the shunt device, its sense finger and the overvoltage clamp |
| IMON | monitor out | sources I(PGND) / 10000 into 50 kohm to AGND, 0.05 to 0.6 V for 10 to 120 mA of shunt; keep it under 1.0 V |

## Blocks

| Cell | Contents | Drawn |
|---|---|---|
| tolmir_bias | constant-gm reference on lvt devices, start-up, 10 uA outputs, power-up pull-downs on G and H | no |
| tolmir_ea | A1 with its lag-lead, NMOS follower with an 80 uA sink, floor on A1's output | no |
| tolmir_core | pass array, sense unit, cascode M3, equaliser A2 (symmetric OTA) | yes |
| tolmir_shunt | comparison node, A3 mirror, lag-lead at H | no |
| tolmir_m4 | shunt device M4 (100 fingers of 20/0.15) with the monitor's sense finger at its centre | yes |
| tolmir_r3 | amplified flipped-voltage follower around tolmir_r3_array, Iref copy under matched cascodes | no |
| tolmir_r3_array | R3 (four 16 kohm units) and the FVF's input pair | yes |
| tolmir_div | 1:2:3 divider of res_high_po units with a feed-forward capacitor | no |
| tolmir_clamp | power-up clamp from FB into H with its leak canceller, chain-out hold of G and H | no |
| tolmir_mon | monitor: Mr feeding the sense finger, A4 (NMOS and PMOS input pairs) holding its drain at VOUT, output unit with cascode and A5 into IMON | no |
| tolmir_usp | under-shunt protection: copy of Mr against a 250 nA reference on an integrating node held over the injector's threshold, low-pass, injector supplied through half a pass unit on G behind a 2.4 uA dead zone, standard-threshold mirror into FB | no |
| tolmir_ovp | overvoltage clamp's control: divider on VIN against VREF with feed-forward capacitors, two-stage amplifier with a standard-threshold output stage behind a 2 uA dead zone | no |
| tolmir_ovp_clamp | the 400 um clamp device from VIN to PGND and its replica | yes |

cells/tolmir.spice holds tolmir_open, which brings out the break pairs (FB, Iref, equaliser, FVF,
the monitor's hold, the USP's injector, the OVP's tap), and tolmir, which joins each pair.
signoff/tolmir.toml lists the leaves, and each drawn leaf is simulated from its extraction.
tolmir_m4 and tolmir_ovp_clamp are instantiated in tolmir_open beside the blocks that drive them,
because a drawn leaf inside a listed cell would be simulated from its schematic. tolmir_r3 holds
tolmir_r3_array and is not listed, so cells/tolmir.spice includes it as a level above. Device sizes come from the gm/ID tables in model/gmid/, which
`make tables` sweeps from the kit's models.

## Drawn core

layout/tolmir_core.py draws tolmir_core with gdstk, and `make layout` writes
build/gds/tolmir_core.gds and the extraction that the benches simulate. The array holds 11 rows
of 91 units, each a pfet_01v8 of two 20/1 fingers, with the sense unit in the middle of the
middle row and a ring of 208 dummy units around it. A2 and the cascode M3 sit beside the sense
row, with A2's input pair interdigitated (A B B A) and its loads and mirrors in one row. VIN runs
on a met5 plane and VOUT on a met4 plane over the array, and an n-tap line runs between every two
rows. The core measures 293.0 x 284.5 um (83,363 um2).

![tolmir_core](doc/plots/tolmir_core_layout.png)

The straps carry 120 mA. The figures in this paragraph are the layout script's own, printed
by `make layout` in the CI run of 2026-12-23 from the drawn geometry. The script sizes the
straps from the average-current limits that the kit's technology LEF for sky130_fd_sc_hd gives
at 90 C, halved for 105 C, and stops if any layer or via is over (worst met4 2.23 mA/um against
3.4). The extraction holds capacitance only, so no simulation sees the strap resistance. The
sense source and A2's VOUT input are therefore taken at the array's centre, and the script
solves the strap network from the drawn geometry and the kit's sheet resistances: the sense
source sits 0.120 mV from the array's mean source and A2's VOUT input 0.202 mV from its mean
drain at 120 mA, a k error of 0.090 % (the script stops over 0.5 %).

Magic's flat extraction of the core holds 2,435 devices (`signoff extract` on a copy without
the extracted key). Units whose terminals are on the same nets are exactly parallel in a
capacitance-only extraction, so layout/merged.tcl has Magic merge them (`ext2spice merge
conservative`), and the benches simulate that netlist of 15 devices, given to signoff by the
cell's extracted key. In a hand run of the core bench at tt, one run took 460 s on the flat
extraction and 0.66 s on the merged one, with the same six copy ratios. The merged device keeps
one finger's junction areas, so the array's edge junctions are slightly under-counted.

signoff/core.toml judges the core alone at the four corners: DRC (KLayout and Magic), LVS
(netgen), extraction, and the copy ratio I_pass/I_sense from benches/core.sp, with G driven
through 10 kohm, VIN fed by a current, the equaliser closed and ISNS loaded by the comparison
diode, at 80, 100 and 120 mA and both output voltages.

## Drawn power blocks

Three more leaves are drawn, each by a short gdstk script in layout/ with its own Make target
(`make layout-CELL`, part of `make layout`), which writes the GDS, Magic's extraction with its
equal fingers merged (capacitance only) and a LEF written by Magic into build/lef/. Each has a
configuration of kind analog in signoff/ (DRC, LVS, extraction, LEF and rows on the block
alone at the four corners), and every macro bench simulates its extraction. Each script checks
its straps against the average-current limits of the kit's technology LEF for sky130_fd_sc_hd
at 90 C, halved for 105 C, and stops if a layer or via is over. Where a ratio depends on the
straps, it also solves their drop from the drawn geometry, because the extraction holds no
resistance. The figures in this section are the scripts' own prints in `make layout` and the
blocks' rows in the CI run of 2026-12-23 at commit e97a86f (runs/CELL-2026-12-23-values.csv),
all on the extracted layouts.

tolmir_m4 (119.7 x 25.0 um) is one row of 105 gates at a 1.1 um pitch: a dummy, 50 shunt
fingers, a dummy, the sense finger, a dummy, 50 shunt fingers and a dummy, inside a p-tap ring
on PGND. The sense finger sits exactly at the centre, away from the row's ends, where the RD53B
monitor lost its ratio to STI stress. The dummy beside the sense drain shares the MSNS strip
and is in the schematic as an off device. Drains reach a met4 half-plane that leaves as VOUT,
sources one that leaves as PGND, and the sense drain its own met2 and met3 strap to MSNS.
Contacts are drawn only beside live gates, so that a one-finger strip beside the sense finger
reaches the same licon as a shared one (at 185 ohm a cut, equal contacts on every strip would
have put the sense finger some 2 % off at 250 mA). The straps are sized for 250 mA, over the
law's 219 mA at 1.95 V with R3 at its low end (worst met4 2.29 mA/um against 3.4), and the
solved drops give a ratio error of 0.30 % at 250 mA (the script stops over 0.5 %). The row
m4_sense_ratio holds the array's current over the sense finger's against 100 with VOUT and
MSNS at 1.2 V, from 10 to 220 mA of shunt, within 1 % (worst -0.00013 % at ff_hot, extracted).

![tolmir_m4](doc/plots/tolmir_m4_layout.png)

tolmir_ovp_clamp (76.1 x 20.0 um) is one row of the clamp's 40 fingers of 10/0.15 in two halves
of 20, with the 0.42/0.15 replica between them at mid-height, in the same orientation, between
dummy poly lines on CG, inside a p-tap ring on PGND. Drain strips rise to a VIN bus on met3 to
met5, source strips fall to a PGND bus, and CG leaves the gate bar above the replica. Hand runs
of the ovpstep and ovppar decks put the clamp's largest current at 108.7 mA (ff_hot, in the step
to 240 mA), so the straps are checked at 120 mA (worst met3 3.18 mA/um against 3.4), and the
solved drops move the ratio by -0.18 %. The kit's models give the mirror 979 to 21150 where it
is drawn as 952 (see Protections), so its rows hold the clamp's current over the replica's,
both on CG, within 2 % of the schematic's figure at each corner at 10 uA, 1 mA and 100 mA.

![tolmir_ovp_clamp](doc/plots/tolmir_ovp_clamp_layout.png)

tolmir_r3_array (28.7 x 18.3 um) holds R3's four res_high_po_0p35 units of 15.13 um at a 0.83
um pitch between two dummy units with both heads on AGND, and below them the FVF's input pair
in one diffusion as D B A A B D, two 6/4 fingers a side with the X side in the middle. The off
end fingers share the VOFS side's outer drains, because on the X side's diode node they took
1.3 degrees from the FVF loop at tt. Each group has its own p-tap ring on AGND. The straps in
series with R3 come to 1.69 ohm (0.042 %, the script stops over 0.1 %), and R3's 0.25 mA at
2.0 V is far under every limit. The row r3_extracted holds R3 as extracted against four kit
units of the schematic's size written in the same bench, within 0.5 %: 1.000 at every corner
(4000.3, 3217.1, 4924.8 and 3570.2 ohm at tt, ss_cold, ff_hot and fs_hot). This leaf's own
configuration simulates signoff's extraction rather than the merged one, so that a layout fault
that LVS refuses still gives the row a figure. Its planted fault (tests/faults/r3_strap.patch)
cuts one unit's strap, R3 rises by a third and the row reads 1.333 at every corner.

![tolmir_r3_array](doc/plots/tolmir_r3_array_layout.png)

## Model

model/tolmir.py is the model of errors and noise. Every current at the pin is the pass
array's, the sense unit's, R3's, the overhead's or the monitor's sense finger's, and the sense
current is the Iref copy plus the comparison error, so

    I = I_pass + I_sense + I_R3 + I_q + I_mon,   I_pass = k I_sense,   I_sense = m I_R3 + dI
    I_R3 = (VIN - VOFS - V_os) / R3,   I_mon = I_shunt / N_s
    VIN  = VOFS + V_os + R3 (I - I_q - I_mon - (k + 1) dI) / ((k + 1) m + 1)

with k the core's copy ratio, m the Iref copy's gain, V_os the FVF's offset (X - VOFS), dI the
comparison error at the shunt current of the point, I_q the overhead from VIN other than the
sense unit and R3, and N_s the monitor's draw ratio (the sense finger and the IMON unit). Above
the law's range the overvoltage clamp's current I_ovp(VIN), tabled from its block bench, takes
the rest, and the pin current splits so that I = I_law(VIN) + I_ovp(VIN). In overload with a
resistive load R_L the under-shunt protection holds the shunt at its knee, so
VOUT = (I_pass - knee) / (1/R_L + 1/R_div) with VIN still on the law. The output is VOUT = (VREF + e) / beta, where e is A1's input error at the G
that the core needs for the current (offset and finite gain, from A1's transfer at that VIN)
and beta the divider's ratio. The noise at 10 kHz is A1's input noise, the reference's 10 kohm
and the divider's Thevenin resistance, carried to VOUT by 1/beta. Two macros share the chain
where their VIN meet. At power-up G is held at AGND, so VIN is where the pass array, fitted in
the EKV form over VSG and VSD, carries the chain current into VOUT in triode; the shunt turns on
through A3 once A1 has lifted G, or through the clamp once FB passes its onset, at the speeds
of their block benches.

The model bench (benches/model.py, bench model in signoff/tolmir.toml) simulates the blocks
through signoff's header and netlist at each corner, so the core is its extraction, and feeds
each block bench what the earlier ones measured. The decks are in benches/model/.

| Parameter | Block bench | tt |
|---|---|---|
| k at 80, 100, 120 mA, both outputs | core, G trimmed to the law's VIN, comparison diode on ISNS | 999.99 to 1000.03 |
| R3, V_os, m against VIN | tolmir_r3 with its sink devices' current | 4000.3 ohm, -0.59 mV, 1.0003 |
| dI against the shunt current | tolmir_shunt and the clamp, sense current swept | -0.26 uA at 70 mA |
| I_q | bias outputs into diodes, each block's VIN current | 346 uA |
| A1's transfer and input noise | tolmir_ea at the VIN of each current | 1.29 mV at 100 mA, 17.2 nV/rtHz |
| beta, divider resistance | tolmir_div, both settings | 0.5 and 0.6 |
| pass array I(VSG, VSD) | core with G at AGND, DC sweep | EKV fit, 4.2 % rms |
| A1's delay, clamp onset, shunt turn-on | tolmir_ea transient, clamp sweep, shunt transients | 2.25 us, 23.6 mV, 0.05 to 1.06 us |
| N_s, the monitor's quiescent draw, the USP knee | tolmir_shunt, tolmir_mon and tolmir_usp with H swept | 99.10, 32.4 uA, 6.96 mA |
| I_ovp(VIN) | tolmir_ovp, VIN swept from 1.80 to 2.05 V | 1 mA at 1.920 V, 6.1 uA of draw |

The tt column is from the model bench's run at tt in `make records` on 2026-12-23 (run
model_tt of runs/records.md), on the circuit of the CI record above. I_q includes the draw of
the monitor, the USP and the OVP. The bench then runs the whole macro at 80, 100 and 120 mA
(1.2 V, 30 mA load) and prints vin_err_mv, the model's VIN less the transistors', for the locked
row model_agreement, and k_core for the project row model_k (990 to 1010). It prints the model's
and the macro's output error, input resistance and noise beside them, and the same VIN
comparison at 160, 200 and 240 mA, where the clamp holds VIN (clamped_vin_err_mv, 0.03 to
0.67 mV at tt).

`make records` runs the long records on the model (runs/records.md): the parameters at each
corner, their spread over 30 fixed-seed samples of the model bench at tt, a thousand mismatch
draws of two macros sharing 200 mA against the share bench's own 30 samples, and power-up over
80 to 120 mA, 0 to 60 mA of load, both outputs and the four corners, against the power-up cases
of the CI record. `make ramp` runs a 0 to 200 mA ramp over 200 us into a 1.2 V macro with 50 mA
and a 1.0 V macro with 10 mA on transistors with the extracted core at tt (runs/ramp.md).
`make datasheet` runs the datasheet's benches and rewrites doc/datasheet.rst's tables and the
plots in doc/plots/.

## Results

The figures below are from the signoff run of the CI check on a clean clone on 2026-12-23
(18:17 to 18:48 UTC, commit e97a86f, 1839 s), recorded in runs/signoff-2026-12-23-table.md
(values in runs/signoff-2026-12-23-values.csv, verdict in runs/signoff-2026-12-23-verdict.txt)
and the verdicts and values of the drawn cells' own configurations beside it
(runs/core-2026-12-23-*, runs/tolmir_m4-2026-12-23-*, runs/tolmir_r3_array-2026-12-23-*,
runs/tolmir_ovp_clamp-2026-12-23-*). The four drawn cells' configurations passed whole
(SIGNOFF PASS). The macro's gave SIGNOFF OPEN: 54 of its 56 rows were met at every corner and
both planted faults were caught, and the two rows missed are on signoff/pending with their
attempts (below the table). Corners are tt (25 C), ss_cold (-40 C, res and cap low), ff_hot
(105 C, res and cap high) and fs_hot (slow NMOS with fast PMOS, 105 C, res and cap low). Every
bench of the macro simulates the four drawn cells (tolmir_core, tolmir_m4, tolmir_r3_array and
tolmir_ovp_clamp) from their extractions (capacitance only) and the other blocks from their
schematics, with junction areas. signoff's table calls these figures "on the schematic",
because those blocks are not drawn; the netlists of the same run show the four extractions in
every bench. The copy ratio is from the core alone, extracted. The model's rows compare the
model, with its parameters from block benches at the same corner, against the whole macro on
transistors.

With the shunt device and R3 drawn and extracted, the mismatch rows at tt (30 fixed-seed
samples) read a static-error sigma of 2.28 mV, a share sigma of 0.99 % and a monitor spread
(sigma over mean at 10 mA of shunt) of 4.13 %, against 2.20 mV, 1.13 % and 4.44 % in the CI run
of the same morning on the schematic leaves (commit 685f81d, kept in git at 5e09301). The
monitor ratio over 10 to 120 mA reads -0.51 % at worst (ff_hot), and the static error 6.27 mV
(ss_cold).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| output error after power-up, tt | within 15 mV | 3.24 mV | tt | met |
| output error after power-up | within 15 mV | 6.26 mV | ss_cold | met |
| input window | 1.45 to 1.90 V | 1.484 / 1.853 V | ss_cold / ff_hot | met |
| static output error, 0 to 60 mA | within 15 mV | 6.27 mV | ss_cold | met |
| static error under mismatch, sigma | reported | 2.28 mV | tt, 30 samples | stretch |
| sharing, two macros fed 200 mA | 97 to 103 mA | 99.45 mA | fs_hot | met |
| sharing under mismatch, sigma | at most 2 % | 0.99 % | tt, 30 samples | met |
| voltage loop phase margin | at least 45 deg | 50.3 deg | fs_hot | met |
| shunt loop phase margin | at least 45 deg | 50.8 deg | fs_hot | met |
| equaliser loop phase margin | at least 45 deg | 48.2 deg | fs_hot | met |
| FVF loop phase margin | at least 45 deg | 55.6 deg | ff_hot | met |
| load step, 5 to 60 mA, 100 ns edges | at most 50 mV | 9.09 mV | fs_hot | met |
| overhead at 100 mA | at most 600 uA | 572 uA | tt | met |
| bias start-up | 90 to 110 % | 100 % | every corner | met |
| output noise at 10 kHz, 1.2 V | at most 150 nV/rtHz | 66.5 nV/rtHz | ff_hot | stretch, met |
| model's VIN against transistors, 80 to 120 mA | within 20 mV | 0.38 mV | fs_hot | met |
| VIN peak at power-up (project) | at most 1.95 V | 1.853 V | ff_hot | met |
| VOUT overshoot at power-up (project) | at most 10 % | 8.20 % | ff_hot | met |
| power-up at 120 mA and 80 mA, 5 us outage, VIN peak (project) | at most 1.95 V | 1.842 V | ff_hot | met |
| the same cases, VOUT overshoot (project) | at most 10 % | 9.04 % | ff_hot | met |
| the same cases, VOUT from 100 us to the end (project) | within 15 mV | 6.24 mV | ss_cold | met |
| the same cases, VOUT peak to peak from 190 to 200 us (project) | at most 2 mV | 0 mV | every corner | met |
| VIN peak as 120 mA returns after 0.3 to 3 ms out, no load (project) | at most 1.90 V | 1.842 V | ff_hot | met |
| clamp onset over VREF, mean less 3 sigma (project) | at least 4 mV | 6.93 mV | ss_cold, 30 samples | met |
| VIN through load steps (project) | 1.45 to 1.90 V | 1.476 / 1.860 V | ss_cold / ff_hot | met |
| voltage loop with VIN held (project) | at least 45 deg | 53.9 deg | ff_hot | met |
| two macros, opposite load steps (project) | within 15 mV, ripple under 2 mV | 5.64 mV, 0.008 mV | ss_cold / ff_hot | met |
| saturation margin of the tightest devices (project) | at least 50 mV | 69.2 mV | ss_cold | met |
| model's k, core bench at the law's VIN (project) | 990 to 1010 | 999.7 / 1000.1 | fs_hot / ss_cold | met |
| monitor ratio I(PGND)/I(IMON) against 10000, 10 to 120 mA (project) | within 5 % | -0.51 % | ff_hot | met |
| the ratio at 10 mA under mismatch, sigma over mean (project) | reported | 4.13 % | tt, 30 samples | stretch |
| monitor hold loop phase margin (project) | at least 45 deg | 53.6 deg | fs_hot | met |
| under-shunt injector's current into FB in regulation, share of VOUT (project) | within 1 mV | 0.016 mV | ff_hot | met |
| under-shunt loop in overload, phase margin (project) | at least 45 deg | 59.7 deg | ff_hot | met |
| the same, gain margin (project) | at least 10 dB | 12.6 dB | fs_hot | met |
| knee under mismatch, mean less and plus 3 sigma (project) | 4 to 12 mA | 6.13 / 8.14 mA | tt, 30 samples | met |
| overload at 80 mA, VIN against its own VIN in range (project) | within 20 mV | -4.82 mV | fs_hot | met |
| shunt current held in that overload (project) | at least 4 mA | 6.91 mA | ff_hot | met |
| two macros fed 200 mA, one overloaded to 130 mA (project) | 97 to 103 mA | 99.19 mA | fs_hot | met |
| output error back in range (project) | within 15 mV | 6.25 mV | ss_cold | met |
| overshoot on the return to range (project) | at most 10 % | 0.54 % | ss_cold | met |
| VOUT 300 us after chain ramps from zero of 1 and 3 ms into 30 mA at the setting (project) | within 15 mV | 5.63 mV | ss_cold | met |
| VIN after those ramps (project) | 1.45 to 1.90 V | 1.568 / 1.735 V | ss_cold / ff_hot | met |
| VOUT 600 us after overloads to 130 and 200 mA at 80 mA (project) | within 15 mV | 6.25 mV | ss_cold | met |
| VIN after those overloads (project) | 1.45 to 1.90 V | 1.504 / 1.637 V | ss_cold / ff_hot | met |
| VOUT peak to peak before, in and after the overload (project) | at most 2 mV | 0.07 mV | ff_hot | met |
| overvoltage clamp's current at VIN = 1.90 V (project) | at most 10 uA | 7.12 uA | ff_hot | met |
| clamp onset at the tap, sigma (project) | at most 2 mV | 1.10 mV | tt, 30 samples | met |
| VIN at 10 uA of clamp current, mean less 3 sigma (project) | at least 1.90 V | 1.910 V | tt, ff_hot and fs_hot, 30 samples each | met |
| VIN at 70 mA of clamp current, mean plus 3 sigma (project) | at most 1.95 V | 1.938 V | tt, 30 samples | met |
| VIN at 240 mA steady, both outputs (project) | at most 1.95 V | 1.930 V | ff_hot | met |
| VIN peak, 100 to 240 mA step with 1 us edges (project) | at most 2.0 V | 1.981 V | ff_hot | met |
| VOUT through that step and back (project) | within 50 mV | -71.7 mV | ss_cold | missed, pending |
| one of two macros disconnected at 200 mA, VIN peak / while open (project) | 2.0 V / 1.95 V | 1.967 / 1.927 V | ff_hot | met |
| the remaining macro's VOUT through the disconnection and reconnection (project) | within 50 mV | -115.4 mV | tt | missed, pending |
| share 70 us after the reconnection (project) | within 3 % | -0.30 % | fs_hot | met |
| overvoltage clamp loop phase margin at 240 mA (project) | at least 45 deg | 60.9 deg | tt | met |
| core copy ratio, 80 to 120 mA, both outputs (project) | 990 to 1010 | 999.82 | fs_hot | met |

The two rows missed are the output's deviation when the chain current changes faster than the
voltage loop can follow. When the chain steps back from 240 to 100 mA in 1 us, the pass current
follows at once, but VIN reaches the law's value only as fast as A1 moves G, and for about a
microsecond the comparison holds the shunt at its 240 mA level, so COUT supplies the difference
(-71.7 mV at ss_cold, -37.1 mV at best over the cases; only ff_hot meets 50 mV). At a partner's
reconnection the partner powers up in triode and takes 170 to 190 mA of the chain for about
4 us, so the remaining macro's pass current falls under its load (-79.5 to -115.4 mV over the
corners). The chain-out hold is now latched, so the reconnected partner stays held until its FB
nears VREF, which moved this figure from -85.6 to -92.2 mV at ss_cold and from -114.2 to
-88.1 mV at ff_hot (the previous CI record against this one). Three attempts are recorded in runs/dip_attempts.csv (compensation, a capacitor from
VIN to H, and an undershoot output on the power-up clamp, reviewed before it was built and not
kept). Each figure would need a new loop, G following the chain faster than the voltage loop
allows, or the partner's inrush held to its law during power-up, so both rows stay on
signoff/pending with their best figures.

The core's own configuration passes whole in the same run (SIGNOFF PASS): DRC in KLayout and
Magic, LVS, extraction, the copy ratio (999.82 to 1000.08 over the four corners) and both
planted faults, an equaliser with its inputs swapped in the schematic and the layout alike
(caught by the copy ratio) and the sense drain joined to the array's drain (caught by LVS).
The macro's configuration holds two more faults, both caught in that run at every corner. One
is the sense unit drawn with L = 0.9 um in the schematic and the layout alike, which LVS cannot
see and the model bench's k (row model_k) catches. The other is the overvoltage clamp's divider
with its ends swapped (tests/faults/ovp_divider.patch), caught by the row ovp_off. The three
power blocks' configurations pass whole as well, with DRC, LVS, extraction, LEF and their rows
at the four corners, and R3's cut-strap fault caught by its row. The drawn areas are 83,363 um2
(tolmir_core), 2,992 um2 (tolmir_m4), 524 um2 (tolmir_r3_array) and 1,523 um2
(tolmir_ovp_clamp), as signoff reports them (CELL.area_um2).

Inner figures printed by the chain bench in the same run: G at each chain plateau spans 0.16 V
(ss_cold, 80 mA) to 0.64 V (ff_hot, 120 mA), the equaliser residual (sense drain minus VOUT)
stays within 1.7 mV, and X - VOFS within 1.3 mV. VIN meets the law with the nominal 4 ohm
within 5.1 mV at tt. The monitor's sense finger, whose current bypasses the law, moves VIN by
I_shunt/100 times 4 ohm (2.8 mV at 70 mA of shunt). At the other corners it is 40 to 104 mV away, as it should be, because the law follows R3's own
spread (3.2 to 4.9 kohm). The input resistance, the slope of VIN against the input current at
80, 100 and 120 mA (static bench), is 3.98 ohm at tt, 3.20 ohm at ss_cold, 4.90 ohm at ff_hot
and 3.61 ohm at fs_hot, which is R3/k at each corner.

`make crossings`, `make records` and `make ramp` were not rerun after A4's PMOS pair, the
injector's supply and the latched hold; the paragraphs below give their last runs.

`make crossings` ran each block's shortest bench, ovpstep and ovppar among them (13 benches),
at the ten crossing corners on 2026-12-23 (130 runs, runs/crossings.md), on the circuit of the
morning's CI run, before the power blocks were drawn (schematic with the extracted core): ss and ff at the far temperatures, tt at -40 C and 105 C, ss at -40 C with res
and cap high, ff at 105 C with res and cap low, and the two skews at both temperatures. Every
row was met at every crossing except the two pending rows above (ovp_step_vout missed at nine
crossings, worst -75.1 mV at slow NMOS with fast PMOS and -40 C; ovp_open_vout at all ten, worst
-140.4 mV at ss, -40 C, res and cap high). The tightest met figures there are the voltage loop
with VIN held (48.3 deg at ff, -40 C), the FVF loop (46.0 deg at ss, -40 C, res and cap high),
the VIN peak of the overvoltage step (1.982 V at slow NMOS with fast PMOS, 105 C) and the
static error (6.2 mV at ss, 105 C). It was not run again with the power blocks drawn. Spot runs
with their extractions at the tightest crossings moved those figures by under 1 degree and
1 mV (fvfloop at ss, -40 C, res and cap high 46.9 degrees, loop with VIN held at ff, -40 C
48.7 degrees, ovpstep's peak at slow NMOS with fast PMOS and 105 C 1.982 V).

The model agrees with the transistors within 0.37 mV on VIN at every corner (row
model_agreement above), and within 3.0 mV from 160 to 240 mA, where the overvoltage clamp holds
VIN (model bench in `make records` on 2026-12-23 on the morning's circuit, runs model_tt to
model_fs_hot; the 3.0 mV is
fs_hot at 160 mA, where the clamp's onset meets the law). The long records of the same run
(runs/records.md) give a share sigma of 0.91 % over 1,000 mismatch draws of two macros at tt,
against 1.12 % from the share bench's own 30 samples, so the model reads the spread about a
fifth low. It draws each parameter independently with the sigma that 30 samples of the model
bench showed, so both figures rest on 30 samples, whose sigma is uncertain by about 13 % each,
and it leaves out the overhead's spread. Power-up on the model over 72 cases (four corners, both
outputs, 80 to 120 mA, 0 to 60 mA of load) gives at most 5.88 % of overshoot and 1.835 V at
VIN, and reads the overshoot 0.4 to 3.2 points under the transistors of the same cases of the
morning's CI record, most at ff_hot, so the transistor figures stand for the margin. The
records were not run again with the power blocks drawn. `make ramp` on 2026-12-23 (runs/ramp.md,
transistors with the extracted core at tt, also before the power blocks were drawn) keeps the two macros within
0.04 % of an even share from 160 to 200 mA. Its largest imbalance, 90 %, lies below the
operating range at 78 mA, where the 1.0 V macro has reached its setting while VIN is still under
VOFS and the 1.2 V macro takes the rest.

In the CI run above, with the machine's 8 cores to itself, the four drawn cells' configurations
ran side by side in about 5 minutes (the core's faults 185 s, R3's fault 98 s), and the macro's
rows took 1211 s, with its faults 260 s, 1839 s in all with the layouts and pytest. The benches simulate 15 core devices in place of the 2,435
that Magic extracts flat. Each CI log prints its own wall time on its last line.

signoff/pending holds the two rows of the output's deviation above, each with its attempts and
figures, the monitor's spread against its 2 % aim (4.13 % over 30 samples, stretch row
monitor_ratio_sigma), which needs a larger sense device than one finger of the shunt, the
under-shunt protection's reach, which ends between 130 and 200 mA of demand at 80 mA of chain, the
overvoltage clamp's replica, which lies in another width bin of the kit's models than the
clamp's fingers, and the macro's area estimate, 0.308 mm2 against the 0.3 mm2 budget
(datasheet, section Area), of which the MIM capacitors are 0.14 mm2.

## Design review

doc/design_review.rst keeps every finding of the reviews with its failing case, severity, fix
and the row, run or test that covers it.

| Findings | Read from | Covered by |
|---|---|---|
| DR1 to DR10, R2-1, R2-2 | the plan, before any design | locked and project rows at every corner, the CI wall time below, the model's share record (DR9) |
| R3-1 to R3-10 | the first cut at its worst operating points | power-up and saturation-margin rows, pytest cases of the phase margin, the layout script's strap and current-density checks |
| SS-1 to SS-7 | a soft-start and a clamp, before either was built | the powerup bench's rows (SS-3, SS-4); the cases of the soft-start went with it |
| CL-1, CL-2 | the clamp as built | project row clamp_onset; the hold's enable trip printed by the clamp bench |
| crossings | `make crossings` | runs/crossings.md |
| DS-1 | the datasheet's loop plot | the phase-margin rows and the large-signal benches; no change was made |
| R4-1 to R4-3 | the finished specification, from a clean clone, at four skewed corners and in the kit's model text | `make mult-check` (runs/mult.md), saturation_margin and the skewed crossing corners, the ripple rows of the usp and powerup benches |
| OV-1 to OV-7 | the protections and the monitor, before they were built | the monitor, USP and OVP rows at every corner and their mismatch rows |
| R5-1 to R5-7 | the protections at corners beyond CI's, fs_hot among them | rows usp_off, powerup_settle, ovp_off and ovp_off_mismatch at three corners, ovp_step_vout and ovp_open_vout (pending), the loop rows at fs_hot, the crossings with ovpstep and ovppar; runs/loop_attempts.csv, runs/monitor_attempts.csv, runs/dip_attempts.csv |
| US-1 to US-6 | the under-shunt change for R5-1 and R5-2, before it was built | static_error and usp_off at every corner, powerup_settle, the usp rows |
| UC-1 to UC-6 | an undershoot output on the power-up clamp, before it was built | not built (third attempt of R5-5); the leak canceller it came with is built and covered by clamp_onset at four corners |
| PB-1 to PB-4 | the drawn power blocks | every macro bench on the extracted leaves, the leaves' own rows, the layout scripts' strap solves, signoff/pending (PB-2) |

## Using it

Two commands do all set-up on a fresh machine of this kind and run the work:

    make sim     # chain bench at tt: VIN, output error and law error at each plateau
    make test    # the drawn core, pytest, then signoff run on every configuration in signoff/ (what CI runs)

`make sim` exits with signoff's status, so it fails while a row of the chain bench is missed
at tt.

Other targets: `make layout` draws the core and the three power blocks and writes their extractions and LEFs, `make plot` renders
the layout pictures, `make crossings` runs each block's shortest bench at the crossing corners and
rewrites runs/crossings.md (outside CI), `make records`, `make ramp` and `make datasheet` run
the long records and the datasheet (outside CI, see Model), `make mult-check` shows that a kit
device with mult equal to m spreads as 1/sqrt(m) of one unit (runs/mult.md), and `make tables`
rewrites the gm/ID tables.

The project needs these tools, which come with the machine and are not installed by the project:

- `signoff`, the sign-off command (`signoff help`). Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
  list.
- ngspice 45, Magic, netgen and KLayout, and the sky130A PDK under PDK_ROOT.

Python packages are in requirements.txt (numpy, pytest, gdstk, klayout, matplotlib).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE, and tolmir.spice with the levels above |
| layout/ | a gdstk script and a Magic extraction script for each drawn cell, the layout pictures |
| benches/ | ngspice decks, one for each bench of the configurations; model.py and the block decks in benches/model/ make the model bench; crossings.py, records.py and ramp_record.py run the long records |
| model/ | the model of errors and noise (tolmir.py), measurement code (measure.py, loops.py), gm/ID sweep and tables, sizing lookups |
| signoff/ | configurations (tolmir.toml for the macro, core.toml and tolmir_m4.toml, tolmir_r3_array.toml and tolmir_ovp_clamp.toml for the drawn cells), the locked limits copy, pending list, crossing corners |
| tests/ | pytest cases; tests/cases holds inputs written by the project, tests/faults the planted faults |
| runs/ | recorded runs, failures too |
| doc/ | datasheet and its generator (datasheet.py), design review table, design failures, plots |
