| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| regulates after power-up from the chain, typical | at least -15, at most 15 | 3.133 | mV | tt | 1.722 | 3.133 | met on the schematic |
| regulates after power-up from the chain | at least -15, at most 15 | 6.124 | mV | ss_cold | -0.628 | 6.124 | met on the schematic |
| input voltage | at least 1.45, at most 1.9 | 1.4852 | V | ss_cold | 1.4852 | 1.8591 | met on the schematic |
| static output error, 0 to 60 mA load, no trim | at least -15, at most 15 | 6.1296 | mV | ss_cold | -0.63253 | 6.1296 | met on the schematic |
| static output error under mismatch, sigma | no limit | 2.2306 | mV | tt, sigma of 30 samples | 2.2306 | 2.2306 | measured on the schematic (stretch) |
| current of each of two instances fed 200 mA | at least 97, at most 103 | 99.689 | mA | ss_cold | 99.689 | 100.15 | met on the schematic |
| share of one instance under mismatch, sigma | at most 2 | 1.3749 | % | tt, sigma of 30 samples | 1.3749 | 1.3749 | met on the schematic |
| voltage loop phase margin, 0 to 60 mA load | at least 45 | 49.67 | deg | ss_cold | 49.67 | 100.41 | met on the schematic |
| shunt loop phase margin, 0 to 60 mA load | at least 45 | 50.08 | deg | ss_cold | 50.08 | 101.47 | met on the schematic |
| equaliser loop (A2 with cascode) phase margin | at least 45 | 53.39 | deg | ss_cold | 53.39 | 60.38 | met on the schematic |
| flipped-voltage follower loop phase margin | at least 45 | 60.88 | deg | ff_hot | 60.88 | 86.84 | met on the schematic |
| output peak deviation, 5 to 60 mA step with 100 ns edges at 100 mA | at most 50 | 8.272 | mV | ff_hot | 5.9664 | 8.272 | met on the schematic |
| bias, amplifier, sense and R3 current at 100 mA | at most 600 | 523.67 | uA | tt | 523.67 | 523.67 | met on the schematic |
| bias current after a supply ramp from 0 V, share of its operating point | at least 90, at most 110 | 100 | % | tt | 100 | 100 | met on the schematic |
| output noise at 10 kHz, 1.2 V | at most 150 | 65.701 | nV/rtHz | ff_hot | 45.361 | 65.701 | met on the schematic (stretch) |
| model VIN against transistors at 80, 100 and 120 mA | at least -20, at most 20 | 0.38501 | mV | ff_hot | -0.20152 | 0.38501 | met on the schematic |
| copy ratio k of the drawn core in the model's block bench, 80 to 120 mA, both outputs | at least 990, at most 1010 | 1000.1 |  | ss_cold | 999.9 | 1000.1 | met on the schematic |
| VIN peak during power-up from zero chain current | at most 1.95 | 1.8591 | V | ff_hot | 1.652 | 1.8591 | met on the schematic |
| VOUT overshoot over its setting during power-up | at most 10 | 8.056 | % | ff_hot | 4.4622 | 8.056 | met on the schematic |
| VIN peak, power-up at 120 mA without load and at 80 mA with 60 mA, and a 5 us chain outage | at most 1.95 | 1.8494 | V | ff_hot | 1.5554 | 1.8494 | met on the schematic |
| VOUT overshoot over its setting in the same cases | at most 10 | 8.9505 | % | ff_hot | 3.5408 | 8.9505 | met on the schematic |
| FB over VREF where the power-up clamp feeds 100 nA into H, mean less three sigma | at least 4 | 6.9313 | mV | ss_cold, 3sigma of 30 samples | 6.9313 | 20.593 | met on the schematic |
| VIN through 5 to 60 mA load steps at 80, 100 and 120 mA | at least 1.45, at most 1.9 | 1.4773 | V | ss_cold | 1.4773 | 1.8632 | met on the schematic |
| voltage loop phase margin with VIN held, as by a parallel macro | at least 45 | 52.86 | deg | ff_hot | 52.86 | 68.4 | met on the schematic |
| two 1.2 V macros on one chain, output error after opposite load steps | at least -15, at most 15 | 5.522 | mV | ss_cold | -0.117 | 5.522 | met on the schematic |
| two 1.2 V macros on one chain, output ripple after opposite load steps | at most 2 | 0.001 | mV | ff_hot | 0 | 0.001 | met on the schematic |
| VDS less VDSAT of the tightest bias and amplifier devices, 80 to 120 mA, 0 to 60 mA load | at least 50 | 52.913 | mV | ss_cold | 52.913 | 712.75 | met on the schematic |
