| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulates after power-up from the chain, typical | at least -15, at most 15 | 3.214 | mV | tt | 1.784 | 3.214 | met on the schematic |
| regulates after power-up from the chain | at least -15, at most 15 | 6.258 | mV | ss_cold | -4.818 | 6.258 | met on the schematic |
| input voltage | at least 1.45, at most 1.9 | 1.4842 | V | ss_cold | 1.4842 | 1.8538 | met on the schematic |
| static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | -8.5705 | mV | ff_hot | -8.5705 | 6.2731 | met on the schematic |
| static output error under mismatch, sigma | no limit | 2.2025 | mV | tt, sigma of 30 samples | 2.2025 | 2.2025 | measured on the schematic (stretch) |
| current of each of two instances fed 200 mA | at least 97, at most 103 | 99.888 | mA | ss_cold | 99.888 | 99.955 | met on the schematic |
| share of one instance under mismatch, sigma | at most 2 | 0.84416 | % | tt, sigma of 30 samples | 0.84416 | 0.84416 | met on the schematic |
| voltage loop phase margin, 0 to 60 mA load | at least 45 | 50.13 | deg | ss_cold | 50.13 | 97.24 | met on the schematic |
| shunt loop phase margin, 0 to 60 mA load | at least 45 | 51.5 | deg | ss_cold | 51.5 | 102.9 | met on the schematic |
| equaliser loop (A2 with cascode) phase margin | at least 45 | 53.4 | deg | ss_cold | 53.4 | 60.45 | met on the schematic |
| flipped-voltage follower loop phase margin | at least 45 | 50.94 | deg | ff_hot | 50.94 | 84.03 | met on the schematic |
| output peak deviation, 5 to 60 mA step with 100 ns edges at 100 mA | at most 50 | 7.788 | mV | ff_hot | 5.7803 | 7.788 | met on the schematic |
| bias, amplifier, sense and R3 current at 100 mA | at most 600 | 567.27 | uA | tt | 567.27 | 567.27 | met on the schematic |
| bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | tt | 100 | 100 | met on the schematic |
| output noise at 10 kHz, 1.2 V | at most 150 | 66.078 | nV/rtHz | ff_hot | 45.279 | 66.078 | met on the schematic (stretch) |
| model VIN against transistors at 80, 100 and 120 mA | at least -20, at most 20 | 0.35327 | mV | ff_hot | -0.2217 | 0.35327 | met on the schematic |
| copy ratio k of the drawn core in the model's block bench, 80 to 120 mA, both outputs | at least 990, at most 1010 | 1000.1 |  | ss_cold | 999.9 | 1000.1 | met on the schematic |
| VIN peak during power-up from zero chain current | at most 1.95 | 1.8538 | V | ff_hot | 1.6485 | 1.8538 | met on the schematic |
| VOUT overshoot over its setting during power-up | at most 10 | 7.9419 | % | ff_hot | 4.511 | 7.9419 | met on the schematic |
| VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.8422 | V | ff_hot | 1.5519 | 1.8422 | met on the schematic |
| VOUT overshoot over its setting in the same cases | at most 10 | 8.8444 | % | ff_hot | 3.554 | 8.8444 | met on the schematic |
| VOUT peak to peak from 70 to 80 us, after power-up and after the 5 us outage, in the same cases | at most 2 | 0.52 | mV | ff_hot | 0 | 0.52 | met on the schematic |
| FB over VREF where the power-up clamp feeds 100 nA into H, mean less three sigma | at least 4 | 6.9313 | mV | ss_cold, 3sigma of 30 samples | 6.9313 | 20.593 | met on the schematic |
| VIN through 5 to 60 mA load steps at 80, 100 and 120 mA | at least 1.45, at most 1.9 | 1.4765 | V | ss_cold | 1.4765 | 1.8577 | met on the schematic |
| voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 53.01 | deg | ff_hot | 53.01 | 68.35 | met on the schematic |
| two 1.2 V macros on one chain, output error after opposite load steps | at least -15, at most 15 | 5.635 | mV | ss_cold | -4.645 | 5.635 | met on the schematic |
| two 1.2 V macros on one chain, output ripple after opposite load steps | at most 2 | 0.183 | mV | ff_hot | 0 | 0.183 | met on the schematic |
| VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 69.178 | mV | ss_cold | 69.178 | 732.43 | met on the schematic |
| I(PGND) / I(IMON) against 10000, 10 to 120 mA of shunt, both outputs | at least -5, at most 5 | -1.1302 | % | ff_hot | -1.1302 | 0.26841 | met on the schematic |
| I(PGND) / I(IMON) at 10 mA of shunt under mismatch, sigma over mean | no limit | 0.065381 |  | tt, sigma/mean of 30 samples | 0.065381 | 0.065381 | measured on the schematic (stretch) |
| phase margin of the sense-drain hold, 10 and 120 mA of shunt, both outputs | at least 45 | 78.37 | deg | ss_cold | 78.37 | 84.1 | met on the schematic |
| under-shunt loop in overload, 80 mA into 9 and 12 ohm, both outputs, phase margin | at least 45 | 67.5 | deg | ff_hot | 67.5 | 96.71 | met on the schematic |
| the same points, gain margin | at least 10 | 17.07 | dB | ss_cold | 17.07 | 37.29 | met on the schematic |
| shunt current held in overload, 80 mA into 9 and 12 ohm, under mismatch, mean less and plus three sigma | at least 4, at most 12 |  | mA |  |  |  | not measured |
| one macro at 80 mA whose load would take 100 mA at its setting, VIN against its own VIN in range, both outputs | at least -20, at most 20 | -1.938 | mV | ss_cold | -1.938 | -0.806 | met on the schematic |
| shunt current held in that overload, both outputs | at least 4 | 6.3695 | mA | ss_cold | 6.3695 | 7.6391 | met on the schematic |
| two 1.2 V macros fed 200 mA, one loaded to take 130 mA at its setting, the other 30 mA, each macro's current | at least 97, at most 103 | 99.774 | mA | ss_cold | 99.774 | 100.07 | met on the schematic |
| output error once the load is back to 50 mA at its setting | at least -15, at most 15 | -6.436 | mV | ff_hot | -6.436 | 6.242 | met on the schematic |
| output overshoot over its setting on the return to range | at most 10 | 0.5259 | % | ss_cold | -0.50833 | 0.5259 | met on the schematic |
| output peak-to-peak in a late window before the overload, in it and after it | at most 2 | 0.894 | mV | ff_hot | 0 | 0.894 | met on the schematic |
| overvoltage clamp's whole current from VIN at 1.90 V, cell alone | at most 10 | 9.4249 | uA | ff_hot | 6.4143 | 9.4249 | met on the schematic |
| overvoltage clamp onset (1 mA) referred to the divider tap, sigma | at most 2 | 1.3736 | mV | tt, sigma of 30 samples | 1.3736 | 1.3736 | met on the schematic |
| VIN where the overvoltage clamp's current reaches 10 uA, mean less three sigma | at least 1.9 | 1.9041 | V | tt, 3sigma of 30 samples | 1.9041 | 1.9298 | met on the schematic |
| VIN where the overvoltage clamp takes 70 mA, mean plus three sigma | at most 1.95 | 1.9444 | V | tt, 3sigma of 30 samples | 1.9156 | 1.9444 | met on the schematic |
| VIN with 240 mA from the chain, both outputs | at most 1.95 | 1.9365 | V | ff_hot | 1.9223 | 1.9365 | met on the schematic |
| VIN peak as the chain steps from 100 to 240 mA in 1 us, both outputs | at most 2 | 1.9969 | V | tt | 1.9596 | 1.9969 | met on the schematic |
| VIN peak of the remaining macro as the other is disconnected from 200 mA and reconnected | at most 2 | 1.9778 | V | ff_hot | 1.889 | 1.9778 | met on the schematic |
| VIN of the remaining macro while the other is disconnected | at most 1.95 | 1.9303 | V | ff_hot | 1.8867 | 1.9303 | met on the schematic |
| each macro's share of 200 mA 70 us after the reconnection, from 100 mA | at least -3, at most 3 | -0.26197 | % | ss_cold | -0.26197 | 0.1051 | met on the schematic |
| overvoltage clamp loop phase margin at 240 mA, both outputs, 0 and 60 mA load | at least 45 | 87.88 | deg | ss_cold | 87.88 | 100.01 | met on the schematic |
