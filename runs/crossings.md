# Crossings

Made by `make crossings` (benches/crossings.py) on 2026-12-23; this file is generated.
Corners run: ss_hot, ff_cold, tt_cold, tt_hot, ss_cold_rc_high, ff_hot_rc_low, nslow_pfast_cold_rc_low, nslow_pfast_hot_rc_high, nfast_pslow_cold_rc_low, nfast_pslow_hot_rc_low.
Each bench ran once at each of those crossing corners of signoff/crossings/corners.toml, with
`signoff sim ... --samples 0`, on the netlists that signoff/tolmir.toml and signoff/core.toml name
(the core's merged extraction where it has its layout key). Fast and hot at the lowest chain
current (ff_hot at 80 mA) is a point of every one of these benches at ff_hot, so CI runs it.

| Corner | Bench | Blocks | Row | Limit | Worst | Unit | Status |
|---|---|---|---|---|---|---|---|
| ss_hot | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| ss_hot | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 6.2147 | mV | met on the schematic |
| ss_hot | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 147.8 | mV | met on the schematic |
| ss_hot | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.0085652 | mV | met on the schematic |
| ss_hot | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 61 | deg | met on the schematic |
| ss_hot | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 62.09 | deg | met on the schematic |
| ss_hot | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 66.11 | deg | met on the schematic |
| ss_hot | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 55.7 | deg | met on the schematic |
| ss_hot | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.96 |  | met |
| ss_hot | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 71.05 | deg | met on the schematic |
| ss_hot | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.7399 | V | met on the schematic |
| ss_hot | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 8.2459 | % | met on the schematic |
| ss_hot | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 6.163 | mV | met on the schematic |
| ss_hot | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| ss_hot | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 6.193 | mV | met on the schematic |
| ss_hot | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 6.193 | mV | met on the schematic |
| ss_hot | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5427 | V | met on the schematic |
| ss_hot | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.7523 | V | met on the schematic |
| ss_hot | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 7.6243 | % | met on the schematic |
| ss_hot | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.3266 | uA | met on the schematic |
| ss_hot | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9252 | V | met on the schematic |
| ss_hot | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9508 | V | met on the schematic |
| ss_hot | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -51.817 | mV | missed on the schematic |
| ss_hot | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9364 | V | met on the schematic |
| ss_hot | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.922 | V | met on the schematic |
| ss_hot | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -99.837 | mV | missed on the schematic |
| ss_hot | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.23611 | % | met on the schematic |
| ss_hot | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.1495 | % | met on the schematic |
| ss_hot | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 66.71 | deg | met on the schematic |
| ss_hot | usploop | tolmir_usp | the same points, gain margin | at least 10 | 13.95 | dB | met on the schematic |
| ff_cold | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| ff_cold | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 0.90306 | mV | met on the schematic |
| ff_cold | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 119.72 | mV | met on the schematic |
| ff_cold | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 8.3261e-05 | mV | met on the schematic |
| ff_cold | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 76.7 | deg | met on the schematic |
| ff_cold | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 78.58 | deg | met on the schematic |
| ff_cold | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 48.25 | deg | met on the schematic |
| ff_cold | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 55.26 | deg | met on the schematic |
| ff_cold | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000 |  | met |
| ff_cold | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 50.91 | deg | met on the schematic |
| ff_cold | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.7361 | V | met on the schematic |
| ff_cold | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.7249 | % | met on the schematic |
| ff_cold | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 0.88 | mV | met on the schematic |
| ff_cold | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| ff_cold | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 0.892 | mV | met on the schematic |
| ff_cold | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 0.892 | mV | met on the schematic |
| ff_cold | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5518 | V | met on the schematic |
| ff_cold | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.739 | V | met on the schematic |
| ff_cold | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 5.2235 | % | met on the schematic |
| ff_cold | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.787 | uA | met on the schematic |
| ff_cold | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9275 | V | met on the schematic |
| ff_cold | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9639 | V | met on the schematic |
| ff_cold | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -66.208 | mV | missed on the schematic |
| ff_cold | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9457 | V | met on the schematic |
| ff_cold | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9249 | V | met on the schematic |
| ff_cold | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -127.99 | mV | missed on the schematic |
| ff_cold | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.22943 | % | met on the schematic |
| ff_cold | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.20065 | % | met on the schematic |
| ff_cold | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 66.5 | deg | met on the schematic |
| ff_cold | usploop | tolmir_usp | the same points, gain margin | at least 10 | 15.96 | dB | met on the schematic |
| tt_cold | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| tt_cold | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 3.2333 | mV | met on the schematic |
| tt_cold | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 98.132 | mV | met on the schematic |
| tt_cold | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 7.9278e-05 | mV | met on the schematic |
| tt_cold | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 70.16 | deg | met on the schematic |
| tt_cold | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 71.72 | deg | met on the schematic |
| tt_cold | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 55.4 | deg | met on the schematic |
| tt_cold | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 56.84 | deg | met on the schematic |
| tt_cold | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000 |  | met |
| tt_cold | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 52.31 | deg | met on the schematic |
| tt_cold | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.7203 | V | met on the schematic |
| tt_cold | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.5381 | % | met on the schematic |
| tt_cold | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 3.207 | mV | met on the schematic |
| tt_cold | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| tt_cold | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 3.221 | mV | met on the schematic |
| tt_cold | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 3.221 | mV | met on the schematic |
| tt_cold | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5383 | V | met on the schematic |
| tt_cold | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.7251 | V | met on the schematic |
| tt_cold | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 5.0765 | % | met on the schematic |
| tt_cold | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.2474 | uA | met on the schematic |
| tt_cold | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9272 | V | met on the schematic |
| tt_cold | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9553 | V | met on the schematic |
| tt_cold | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -68.002 | mV | missed on the schematic |
| tt_cold | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9318 | V | met on the schematic |
| tt_cold | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9241 | V | met on the schematic |
| tt_cold | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -123.12 | mV | missed on the schematic |
| tt_cold | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.23156 | % | met on the schematic |
| tt_cold | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.21081 | % | met on the schematic |
| tt_cold | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 67.59 | deg | met on the schematic |
| tt_cold | usploop | tolmir_usp | the same points, gain margin | at least 10 | 16.06 | dB | met on the schematic |
| tt_hot | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| tt_hot | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 3.8442 | mV | met on the schematic |
| tt_hot | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 170.64 | mV | met on the schematic |
| tt_hot | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.0106 | mV | met on the schematic |
| tt_hot | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 62.13 | deg | met on the schematic |
| tt_hot | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 63.2 | deg | met on the schematic |
| tt_hot | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 63.79 | deg | met on the schematic |
| tt_hot | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 54.92 | deg | met on the schematic |
| tt_hot | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.9 |  | met |
| tt_hot | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 68.44 | deg | met on the schematic |
| tt_hot | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.7559 | V | met on the schematic |
| tt_hot | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 8.4103 | % | met on the schematic |
| tt_hot | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 3.795 | mV | met on the schematic |
| tt_hot | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| tt_hot | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 3.825 | mV | met on the schematic |
| tt_hot | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 3.825 | mV | met on the schematic |
| tt_hot | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5524 | V | met on the schematic |
| tt_hot | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.7684 | V | met on the schematic |
| tt_hot | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 7.6871 | % | met on the schematic |
| tt_hot | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.7891 | uA | met on the schematic |
| tt_hot | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9268 | V | met on the schematic |
| tt_hot | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9547 | V | met on the schematic |
| tt_hot | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -52.317 | mV | missed on the schematic |
| tt_hot | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9378 | V | met on the schematic |
| tt_hot | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9237 | V | met on the schematic |
| tt_hot | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -101.65 | mV | missed on the schematic |
| tt_hot | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.23608 | % | met on the schematic |
| tt_hot | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.31905 | % | met on the schematic |
| tt_hot | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 65.74 | deg | met on the schematic |
| tt_hot | usploop | tolmir_usp | the same points, gain margin | at least 10 | 14.7 | dB | met on the schematic |
| ss_cold_rc_high | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| ss_cold_rc_high | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 5.1607 | mV | met on the schematic |
| ss_cold_rc_high | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 82.542 | mV | met on the schematic |
| ss_cold_rc_high | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 8.6676e-05 | mV | met on the schematic |
| ss_cold_rc_high | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 74.57 | deg | met on the schematic |
| ss_cold_rc_high | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 76.11 | deg | met on the schematic |
| ss_cold_rc_high | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 52.21 | deg | met on the schematic |
| ss_cold_rc_high | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 62.41 | deg | met on the schematic |
| ss_cold_rc_high | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000.1 |  | met |
| ss_cold_rc_high | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 45.95 | deg | met on the schematic |
| ss_cold_rc_high | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.7639 | V | met on the schematic |
| ss_cold_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.5669 | % | met on the schematic |
| ss_cold_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 5.135 | mV | met on the schematic |
| ss_cold_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| ss_cold_rc_high | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 5.149 | mV | met on the schematic |
| ss_cold_rc_high | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 5.149 | mV | met on the schematic |
| ss_cold_rc_high | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5681 | V | met on the schematic |
| ss_cold_rc_high | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.7683 | V | met on the schematic |
| ss_cold_rc_high | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 5.1041 | % | met on the schematic |
| ss_cold_rc_high | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 5.577 | uA | met on the schematic |
| ss_cold_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9279 | V | met on the schematic |
| ss_cold_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9619 | V | met on the schematic |
| ss_cold_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -60.567 | mV | missed on the schematic |
| ss_cold_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9273 | V | met on the schematic |
| ss_cold_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9249 | V | met on the schematic |
| ss_cold_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -140.43 | mV | missed on the schematic |
| ss_cold_rc_high | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.21646 | % | met on the schematic |
| ss_cold_rc_high | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.19316 | % | met on the schematic |
| ss_cold_rc_high | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 62.49 | deg | met on the schematic |
| ss_cold_rc_high | usploop | tolmir_usp | the same points, gain margin | at least 10 | 17.61 | dB | met on the schematic |
| ff_hot_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| ff_hot_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 2.5741 | mV | met on the schematic |
| ff_hot_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 182.67 | mV | met on the schematic |
| ff_hot_rc_low | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.011961 | mV | met on the schematic |
| ff_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 54.13 | deg | met on the schematic |
| ff_hot_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 54.85 | deg | met on the schematic |
| ff_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 67.79 | deg | met on the schematic |
| ff_hot_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 49.28 | deg | met on the schematic |
| ff_hot_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.83 |  | met |
| ff_hot_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 71.95 | deg | met on the schematic |
| ff_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.703 | V | met on the schematic |
| ff_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 8.12 | % | met on the schematic |
| ff_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 2.514 | mV | met on the schematic |
| ff_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.001 | mV | met on the schematic |
| ff_hot_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 2.549 | mV | met on the schematic |
| ff_hot_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 2.549 | mV | met on the schematic |
| ff_hot_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5134 | V | met on the schematic |
| ff_hot_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.7077 | V | met on the schematic |
| ff_hot_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 7.3966 | % | met on the schematic |
| ff_hot_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 7.4109 | uA | met on the schematic |
| ff_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9259 | V | met on the schematic |
| ff_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9411 | V | met on the schematic |
| ff_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -57.792 | mV | missed on the schematic |
| ff_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9323 | V | met on the schematic |
| ff_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9222 | V | met on the schematic |
| ff_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -80.807 | mV | missed on the schematic |
| ff_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.28017 | % | met on the schematic |
| ff_hot_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.48084 | % | met on the schematic |
| ff_hot_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 71.75 | deg | met on the schematic |
| ff_hot_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 15.18 | dB | met on the schematic |
| nslow_pfast_cold_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nslow_pfast_cold_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 2.6839 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 62.929 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 7.2445e-05 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 60.13 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 61.51 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 63.28 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 48.53 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000 |  | met |
| nslow_pfast_cold_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 61.22 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6581 | V | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.6701 | % | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 2.653 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 2.669 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 2.669 | mV | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.4939 | V | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6607 | V | met on the schematic |
| nslow_pfast_cold_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 5.1979 | % | met on the schematic |
| nslow_pfast_cold_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 5.9876 | uA | met on the schematic |
| nslow_pfast_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9252 | V | met on the schematic |
| nslow_pfast_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.974 | V | met on the schematic |
| nslow_pfast_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -75.069 | mV | missed on the schematic |
| nslow_pfast_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.919 | V | met on the schematic |
| nslow_pfast_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9072 | V | met on the schematic |
| nslow_pfast_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -95.754 | mV | missed on the schematic |
| nslow_pfast_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.26268 | % | met on the schematic |
| nslow_pfast_cold_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.19708 | % | met on the schematic |
| nslow_pfast_cold_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 73.94 | deg | met on the schematic |
| nslow_pfast_cold_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 13.58 | dB | met on the schematic |
| nslow_pfast_hot_rc_high | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nslow_pfast_hot_rc_high | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 2.3742 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 150.59 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.0092767 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 69.41 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 70.58 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 57.09 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 57.02 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.82 |  | met |
| nslow_pfast_hot_rc_high | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 55.96 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.8224 | V | met on the schematic |
| nslow_pfast_hot_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 8.9186 | % | met on the schematic |
| nslow_pfast_hot_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 2.316 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.001 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 2.351 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 2.351 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.8347 | V | met on the schematic |
| nslow_pfast_hot_rc_high | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.8347 | V | met on the schematic |
| nslow_pfast_hot_rc_high | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 7.8765 | % | met on the schematic |
| nslow_pfast_hot_rc_high | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.367 | uA | met on the schematic |
| nslow_pfast_hot_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9301 | V | met on the schematic |
| nslow_pfast_hot_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9817 | V | met on the schematic |
| nslow_pfast_hot_rc_high | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -45.492 | mV | met on the schematic |
| nslow_pfast_hot_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9624 | V | met on the schematic |
| nslow_pfast_hot_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9272 | V | met on the schematic |
| nslow_pfast_hot_rc_high | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -109.14 | mV | missed on the schematic |
| nslow_pfast_hot_rc_high | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.2194 | % | met on the schematic |
| nslow_pfast_hot_rc_high | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.52725 | % | met on the schematic |
| nslow_pfast_hot_rc_high | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 59.79 | deg | met on the schematic |
| nslow_pfast_hot_rc_high | usploop | tolmir_usp | the same points, gain margin | at least 10 | 15.05 | dB | met on the schematic |
| nfast_pslow_cold_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nfast_pslow_cold_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 5.2005 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 61.665 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 6.2103e-05 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 60.64 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 62.14 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 63.48 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 54.76 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 1000.1 |  | met |
| nfast_pslow_cold_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 65.51 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6653 | V | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 5.141 | % | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 5.17 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 5.186 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 5.186 | mV | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.4936 | V | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6599 | V | met on the schematic |
| nfast_pslow_cold_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 4.6876 | % | met on the schematic |
| nfast_pslow_cold_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 6.8374 | uA | met on the schematic |
| nfast_pslow_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9244 | V | met on the schematic |
| nfast_pslow_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9265 | V | met on the schematic |
| nfast_pslow_cold_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -69.208 | mV | missed on the schematic |
| nfast_pslow_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9172 | V | met on the schematic |
| nfast_pslow_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9072 | V | met on the schematic |
| nfast_pslow_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -86.916 | mV | missed on the schematic |
| nfast_pslow_cold_rc_low | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.25606 | % | met on the schematic |
| nfast_pslow_cold_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.42447 | % | met on the schematic |
| nfast_pslow_cold_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 82.47 | deg | met on the schematic |
| nfast_pslow_cold_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 14.36 | dB | met on the schematic |
| nfast_pslow_hot_rc_low | startup | tolmir_bias | bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | met on the schematic |
| nfast_pslow_hot_rc_low | static | tolmir_ea, tolmir_div | static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 5.7846 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | static | tolmir_ea, tolmir_div | VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 168.33 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | static | tolmir_ea, tolmir_div | under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.013259 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin, 0 to 60 mA load | at least 45 | 52.94 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | shunt loop phase margin, 0 to 60 mA load | at least 45 | 54.03 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | loop | tolmir_shunt, tolmir_ea | voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 68.21 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | eqloop | tolmir_core | equaliser loop (A2 with cascode) phase margin | at least 45 | 51.98 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | core | tolmir_core | pass current over sense current at 80, 100 and 120 mA, both outputs | at least 990, at most 1010 | 999.96 |  | met |
| nfast_pslow_hot_rc_low | fvfloop | tolmir_r3 | flipped-voltage follower loop phase margin | at least 45 | 74.96 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.6892 | V | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT overshoot over its setting in the same cases | at most 10 | 7.3668 | % | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 5.736 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | powerup | tolmir_clamp, tolmir_bias | VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | regulates after power-up from the chain, typical | at least -15, at most 15 | 5.764 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | regulates after power-up from the chain | at least -15, at most 15 | 5.764 | mV | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | input voltage | at least 1.45, at most 1.9 | 1.5045 | V | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | VIN peak during power-up from zero chain current | at most 1.95 | 1.6929 | V | met on the schematic |
| nfast_pslow_hot_rc_low | chain | whole macro | VOUT overshoot over its setting during power-up | at most 10 | 6.8681 | % | met on the schematic |
| nfast_pslow_hot_rc_low | ovp | tolmir_ovp | overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 7.2457 | uA | met on the schematic |
| nfast_pslow_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9238 | V | met on the schematic |
| nfast_pslow_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9403 | V | met on the schematic |
| nfast_pslow_hot_rc_low | ovpstep | tolmir_ovp, tolmir_clamp | VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -54.944 | mV | missed on the schematic |
| nfast_pslow_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9343 | V | met on the schematic |
| nfast_pslow_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9198 | V | met on the schematic |
| nfast_pslow_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -79.443 | mV | missed on the schematic |
| nfast_pslow_hot_rc_low | ovppar | tolmir_ovp, tolmir_clamp | each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.26346 | % | met on the schematic |
| nfast_pslow_hot_rc_low | mon | tolmir_mon | I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | 0.19201 | % | met on the schematic |
| nfast_pslow_hot_rc_low | usploop | tolmir_usp | under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 74.69 | deg | met on the schematic |
| nfast_pslow_hot_rc_low | usploop | tolmir_usp | the same points, gain margin | at least 10 | 14.31 | dB | met on the schematic |

Rows missed or not measured: 19.
