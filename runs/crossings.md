# Crossings

Made by `make crossings` (benches/crossings.py) on 2026-12-22; this file is generated.
Corners run: nslow_pfast_cold_rc_low, nslow_pfast_hot_rc_low, nfast_pslow_cold_rc_low, nfast_pslow_hot_rc_low, a subset named on the command line.
Each bench ran once at each of those crossing corners of signoff/crossings/corners.toml, with
`signoff sim ... --samples 0`, on the netlists that signoff/tolmir.toml and signoff/core.toml name
(the core's merged extraction where it has its layout key). Fast and hot at the lowest chain
current (ff_hot at 80 mA) is a point of every one of these benches at ff_hot, so CI runs it.

| Corner | Bench | Blocks | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|---|
| nslow_pfast_cold_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nslow_pfast_cold_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 2.679 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 62.929 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 53.32 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 54.74 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 62.14 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 48.54 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000 |  | met |
| nslow_pfast_cold_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 55.97 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.658 | V | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.6176 | % | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 70 to 80 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.011 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 2.661 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 2.661 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.4936 | V | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6604 | V | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 5.0994 | % | met on the schematic |
| nslow_pfast_cold_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.4452 | uA | met on the schematic |
| nslow_pfast_cold_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.26849 | % | met on the schematic |
| nslow_pfast_cold_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 79.59 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 18.26 | dB | met on the schematic |
| nslow_pfast_hot_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nslow_pfast_hot_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | -16.811 | mV | missed on the schematic |
| nslow_pfast_hot_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 131.22 | mV | met on the schematic |
| nslow_pfast_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 43.1 | deg | missed on the schematic |
| nslow_pfast_hot_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 43.79 | deg | missed on the schematic |
| nslow_pfast_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 63.45 | deg | met on the schematic |
| nslow_pfast_hot_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 48.27 | deg | met on the schematic |
| nslow_pfast_hot_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.82 |  | met |
| nslow_pfast_hot_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 69.71 | deg | met on the schematic |
| nslow_pfast_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6903 | V | met on the schematic |
| nslow_pfast_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 7.9038 | % | met on the schematic |
| nslow_pfast_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 70 to 80 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.918 | mV | met on the schematic |
| nslow_pfast_hot_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | -6.515 | mV | met on the schematic |
| nslow_pfast_hot_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | -6.515 | mV | met on the schematic |
| nslow_pfast_hot_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5023 | V | met on the schematic |
| nslow_pfast_hot_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6934 | V | met on the schematic |
| nslow_pfast_hot_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 6.933 | % | met on the schematic |
| nslow_pfast_hot_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 3208.7 | uA | missed on the schematic |
| nslow_pfast_hot_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.97645 | % | met on the schematic |
| nslow_pfast_hot_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 79.57 | deg | met on the schematic |
| nslow_pfast_hot_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 19.54 | dB | met on the schematic |
| nfast_pslow_cold_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nfast_pslow_cold_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 5.2005 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 61.665 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 53.82 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 55.35 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 62.43 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 54.77 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000.1 |  | met |
| nfast_pslow_cold_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 60.01 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6641 | V | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.1004 | % | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 70 to 80 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.002 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 5.186 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 5.186 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.4933 | V | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6596 | V | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 4.6067 | % | met on the schematic |
| nfast_pslow_cold_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 7.5411 | uA | met on the schematic |
| nfast_pslow_cold_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.30784 | % | met on the schematic |
| nfast_pslow_cold_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 89.51 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 17.71 | dB | met on the schematic |
| nfast_pslow_hot_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nfast_pslow_hot_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 5.7092 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 168.33 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 45.89 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 47.04 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 63.61 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 52 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.96 |  | met |
| nfast_pslow_hot_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 73.06 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6906 | V | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 7.2342 | % | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 70 to 80 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.576 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 5.64 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 5.64 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5043 | V | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6924 | V | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 6.6551 | % | met on the schematic |
| nfast_pslow_hot_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 8.0823 | uA | met on the schematic |
| nfast_pslow_hot_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.53474 | % | met on the schematic |
| nfast_pslow_hot_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 88.1 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 22.91 | dB | met on the schematic |

Rows missed or not measured: 4.
