| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulates after power-up from the chain, typical | at least -15, at most 15 | 3.236 | mV | tt | 1.795 | 3.236 | met on the schematic |
| regulates after power-up from the chain | at least -15, at most 15 | 6.258 | mV | ss_cold | -0.592 | 6.258 | met on the schematic |
| input voltage | at least 1.45, at most 1.9 | 1.4844 | V | ss_cold | 1.4844 | 1.8522 | met on the schematic |
| static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 6.2731 | mV | ss_cold | -0.6021 | 6.2731 | met on the schematic |
| static output error under mismatch, sigma | no limit | 2.2844 | mV | tt, sigma of 30 samples | 2.2844 | 2.2844 | measured on the schematic (stretch) |
| current of each of two instances fed 200 mA | at least 97, at most 103 | 99.452 | mA | fs_hot | 99.452 | 100.39 | met on the schematic |
| share of one instance under mismatch, sigma | at most 2 | 0.98833 | % | tt, sigma of 30 samples | 0.98833 | 0.98833 | met on the schematic |
| voltage loop phase margin, 0 to 60 mA load | at least 45 | 50.37 | deg | fs_hot | 50.37 | 99.35 | met on the schematic |
| shunt loop phase margin, 0 to 60 mA load | at least 45 | 50.77 | deg | fs_hot | 50.77 | 103.3 | met on the schematic |
| equaliser loop (A2 with cascode) phase margin | at least 45 | 48.2 | deg | fs_hot | 48.2 | 60.35 | met on the schematic |
| flipped-voltage follower loop phase margin | at least 45 | 55.58 | deg | ff_hot | 55.58 | 89.69 | met on the schematic |
| output peak deviation, 5 to 60 mA step with 100 ns edges at 100 mA | at most 50 | 9.085 | mV | fs_hot | 6.0727 | 9.085 | met on the schematic |
| bias, amplifier, sense and R3 current at 100 mA | at most 600 | 572.35 | uA | tt | 572.35 | 572.35 | met on the schematic |
| bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | tt | 100 | 100 | met on the schematic |
| output noise at 10 kHz, 1.2 V | at most 150 | 66.468 | nV/rtHz | ff_hot | 45.577 | 66.468 | met on the schematic (stretch) |
| model VIN against transistors at 80, 100 and 120 mA | at least -20, at most 20 | 0.38307 | mV | fs_hot | -0.27177 | 0.38307 | met on the schematic |
| copy ratio k of the drawn core in the model's block bench, 80 to 120 mA, both outputs | at least 990, at most 1010 | 999.7 |  | fs_hot | 999.7 | 1000.1 | met on the schematic |
| VIN peak during power-up from zero chain current | at most 1.95 | 1.8522 | V | ff_hot | 1.6488 | 1.8522 | met on the schematic |
| VOUT overshoot over its setting during power-up | at most 10 | 8.2024 | % | ff_hot | 4.5997 | 8.2024 | met on the schematic |
| VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.8415 | V | ff_hot | 1.546 | 1.8415 | met on the schematic |
| VOUT overshoot over its setting in the same cases | at most 10 | 9.0388 | % | ff_hot | 3.7259 | 9.0388 | met on the schematic |
| VIN peak as the chain returns to 120 mA after 0.3 to 3 ms out, no load, both outputs | at most 1.9 | 1.8419 | V | ff_hot | 1.6378 | 1.8419 | met on the schematic |
| VOUT against its setting from 100 us to the end, in the same cases | at least -15, at most 15 | 6.242 | mV | ss_cold | -0.579 | 6.242 | met on the schematic |
| VOUT peak to peak from 190 to 200 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0 | mV | tt | 0 | 0 | met on the schematic |
| FB over VREF where the power-up clamp feeds 100 nA into H, mean less three sigma | at least 4 | 6.9314 | mV | ss_cold, 3sigma of 30 samples | 6.9314 | 21.6 | met on the schematic |
| VIN through 5 to 60 mA load steps at 80, 100 and 120 mA | at least 1.45, at most 1.9 | 1.476 | V | ss_cold | 1.476 | 1.8594 | met on the schematic |
| voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 53.87 | deg | ff_hot | 53.87 | 73.45 | met on the schematic |
| two 1.2 V macros on one chain, output error after opposite load steps | at least -15, at most 15 | 5.635 | mV | ss_cold | -0.068 | 5.635 | met on the schematic |
| two 1.2 V macros on one chain, output ripple after opposite load steps | at most 2 | 0.007 | mV | ff_hot | 0 | 0.007 | met on the schematic |
| VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 69.178 | mV | ss_cold | 69.178 | 733.5 | met on the schematic |
| I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -0.51435 | % | ff_hot | -0.51435 | 0.37644 | met on the schematic |
| I(PGND) / I(IMON) at 10 mA of shunt under mismatch, sigma over mean | no limit | 0.041318 |  | tt, sigma/mean of 30 samples | 0.041318 | 0.041318 | measured on the schematic (stretch) |
| phase margin of the sense-drain hold, 10 and 120 mA of shunt, both outputs | at least 45 | 53.61 | deg | fs_hot | 53.61 | 86.23 | met on the schematic |
| under-shunt protection's current into FB as its share of VOUT, 80 to 120 mA, 0 to 60 mA load, both outputs | at least -1, at most 1 | 0.015606 | mV | ff_hot | 4.0428e-05 | 0.015606 | met on the schematic |
| under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 59.65 | deg | ff_hot | 59.65 | 85.95 | met on the schematic |
| the same points, gain margin | at least 10 | 12.61 | dB | fs_hot | 12.61 | 18.63 | met on the schematic |
| shunt current held in overload, 80 mA, 1.2 V into 12 ohm, under mismatch, mean less and plus three sigma | at least 4, at most 12 | 6.1318 | mA | tt, 3sigma of 30 samples | 6.1318 | 8.1357 | met on the schematic |
| one macro at 80 mA whose load would take 100 mA at its setting, VIN against its own VIN in range, both outputs | at least -20, at most 20 | -4.816 | mV | fs_hot | -4.816 | -0.819 | met on the schematic |
| shunt current held in that overload, both outputs | at least 4 | 6.905 | mA | ff_hot | 6.905 | 7.947 | met on the schematic |
| two 1.2 V macros fed 200 mA, one loaded to take 130 mA at its setting, the other 30 mA, each macro's current | at least 97, at most 103 | 99.19 | mA | fs_hot | 99.19 | 100.65 | met on the schematic |
| output error once the load is back to 50 mA at its setting | at least -15, at most 15 | 6.247 | mV | ss_cold | -0.064 | 6.247 | met on the schematic |
| output overshoot over its setting on the return to range | at most 10 | 0.54333 | % | ss_cold | -0.0053333 | 0.54333 | met on the schematic |
| output peak-to-peak in a late window before the overload, in it and after it | at most 2 | 0.0701 | mV | ff_hot | 0 | 0.0701 | met on the schematic |
| VOUT against its setting 300 us after a 0 to 100 mA chain ramp of 1 or 3 ms into a resistor taking 30 mA at the setting, both outputs | at least -15, at most 15 | 5.627 | mV | ss_cold | -0.051 | 5.627 | met on the schematic |
| VIN 300 us after the same ramps | at least 1.45, at most 1.9 | 1.568 | V | ss_cold | 1.568 | 1.7354 | met on the schematic |
| VOUT against its setting 600 us after an overload at 80 mA to 130 or 200 mA for 500 us, back to 50 mA, both outputs | at least -15, at most 15 | 6.247 | mV | ss_cold | 0.567 | 6.247 | met on the schematic |
| VIN 600 us after the same overloads | at least 1.45, at most 1.9 | 1.5037 | V | ss_cold | 1.5037 | 1.637 | met on the schematic |
| overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 7.122 | uA | ff_hot | 5.8989 | 7.122 | met on the schematic |
| overvoltage clamp onset (1 mA) referred to the divider tap, sigma | at most 2 | 1.0958 | mV | tt, sigma of 30 samples | 1.0958 | 1.0958 | met on the schematic |
| VIN where the overvoltage clamp's current reaches 10 uA, mean less three sigma | at least 1.9 | 1.9095 | V | tt, 3sigma of 30 samples | 1.9095 | 1.9316 | met on the schematic |
| VIN where the overvoltage clamp takes 70 mA, mean plus three sigma | at most 1.95 | 1.9381 | V | tt, 3sigma of 30 samples | 1.9167 | 1.9381 | met on the schematic |
| VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9299 | V | ff_hot | 1.9232 | 1.9299 | met on the schematic |
| VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9806 | V | ff_hot | 1.9341 | 1.9806 | met on the schematic |
| VOUT against its setting through the chain's step from 100 to 240 mA and back, both outputs | at least -50, at most 50 | -71.647 | mV | ss_cold | -71.647 | -37.123 | missed on the schematic |
| VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9662 | V | ff_hot | 1.8883 | 1.9662 | met on the schematic |
| VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9271 | V | ff_hot | 1.8867 | 1.9271 | met on the schematic |
| VOUT of the remaining macro against its setting through the other's disconnection and reconnection | at least -50, at most 50 | -115.39 | mV | tt | -115.39 | -79.541 | missed on the schematic |
| each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.29338 | % | fs_hot | -0.29338 | 0.1332 | met on the schematic |
| overvoltage clamp loop phase margin at 240 mA, both outputs, 0 and 60 mA load | at least 45 | 60.83 | deg | tt | 60.83 | 70.39 | met on the schematic |
