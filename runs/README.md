# Recorded runs

| File | Made by | Contents |
|---|---|---|
| signoff-DATE-table.md | `signoff run signoff/tolmir.toml` inside .ci/run on a clean clone, copied from build/signoff/tolmir/spec/table.md | the macro's specification table of that run, with the drawn cells' extractions |
| signoff-DATE-values.csv | the same run, from build/signoff/tolmir/spec/values.csv | every judged value by row and corner |
| signoff-DATE-verdict.txt | the same run, its check lines and verdict | SIGNOFF OPEN or PASS |
| core-DATE-verdict.txt | `signoff run signoff/core.toml` in the same CI run | the drawn core's checks and verdict |
| core-DATE-values.csv | the same run, from build/signoff/core/spec/values.csv | the core's copy ratios by corner |
| CELL-DATE-verdict.txt, CELL-DATE-values.csv | `signoff run signoff/CELL.toml` in the same CI run, for tolmir_m4, tolmir_r3_array and tolmir_ovp_clamp | each drawn power block's checks, verdict and row values by corner |
| crossings.md | `make crossings` (benches/crossings.py), generated | each block's shortest bench at the crossing corners |
| records.md | `make records` (benches/records.py), generated | share statistics over 1,000 mismatch draws of the model against the share bench's 30 samples, and the model's power-up sweeps against the CI record, with the commands |
| records_share.csv | the same run, generated | the 1,000 draws of one macro's share |
| records_powerup.csv | the same run, generated | 54 power-up cases on the model, with the transistor figures where the CI record has them |
| records_history.csv | each run of `make records`, generated | date, passed or failed, and the outcome or the reason |
| ramp.md | `make ramp` (benches/ramp_record.py), generated | 0 to 200 mA over 200 us into two macros on transistors with the extracted core at tt: peak share imbalance, where it occurs, and the share every 10 mA |
| ramp.csv | the same run, generated | the share against chain current, one row every 0.5 us |
| mult.md | `make mult-check` (benches/mult_record.py), generated | the spread of one pass unit multiplied 1, 4, 100 and 1000 times with mult, and 1000 times without, over 1000 fixed-seed samples at tt, against 1/sqrt(N) |
| powerup_overshoot.csv | hand runs of benches/chain.sp and benches/powerup.sp at each corner | attempts at the power-up overshoot, with the change each made |
| protections_attempts.csv | hand runs of benches/usploop.sp (`signoff sim`) | attempts at the under-shunt loop's gain margin, with the change each made |
| ovp_attempts.csv | hand runs of benches/ovpstep.sp and benches/ovp.sp (`signoff sim`, and copies of its decks where marked) | attempts at the overvoltage clamp's peak in the 100 to 240 mA step, and its current at 1.90 V, with the change each made |
| loop_attempts.csv | copies of the loop and ovpstep decks that `signoff sim` wrote, rerun with one cell edited | attempts at the voltage and shunt loops' margin at fs_hot, with the loop with VIN held and the return dip beside them |
| monitor_attempts.csv | `signoff sim` of benches/mon.sp (30 samples at tt) and hand copies of its deck | attempts at the monitor ratio's spread at 10 mA of shunt, with each device's share |
| dip_attempts.csv | `signoff sim` of benches/ovpstep.sp and benches/ovppar.sp, copies of their decks with one cell edited, and the runs of the review of the undershoot output | attempts at VOUT through the chain's return from 240 mA and a partner's reconnection |
| ovp_clamp_attempts.csv | `make layout-tolmir_ovp_clamp` (the layout script's strap check) and `signoff run signoff/tolmir_ovp_clamp.toml` | attempts at the drawn overvoltage clamp's straps, its extraction's operating point and its ratio row, failures too |
| usp_recovery_attempts.csv | `signoff sim` of benches/slowramp.sp, benches/overload.sp, benches/monloop.sp and the benches of the rows kept, and a copy of the overload deck with a short | attempts at the macro's return after slow chain ramps and deep overloads, the circuit as landed first |
| hold_attempts.csv | `signoff sim` of benches/outage.sp and copies of its deck with another step or corner, and the benches of the rows kept | attempts at VIN's peak as the chain returns after 0.3 to 3 ms out, the circuit as landed first |
| r3_layout_attempts.csv | `signoff sim` of benches/fvfloop.sp, copies of its deck with the leaf's netlist edited, and `signoff run signoff/tolmir_r3_array.toml` | the FVF loop's margin with the drawn input pair's end fingers on either load, and the cut-strap fault with either extraction |

The records of 2026-12-21 are from the schematic before the core was drawn.

The first run of `make records` (2026-12-22, 05:30 UTC) failed before the history file
existed: a `make layout` of another target removed the core's extraction while the model bench
was running, and the sampled run found no netlist. The layout target now writes the GDS and
the extraction beside their places and moves them in whole.
