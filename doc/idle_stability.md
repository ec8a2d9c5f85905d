# Idle stability of the main stage

Before every transmission of pa2g45 the supplies and the gate bias are on while the RF drive is off. The main switch (sg13_hv_nmos, 304 fingers of 5 um, L = 0.45 um) then sits at VB1, above threshold, and conducts its idle current with a large transconductance. Its gate is tuned by the bond wire L4, and its drain sees the DC feed, the 2 f0 trap and the output network. This note records whether that idle state is stable, which model term decides it, and what gate damping would be needed.

## Testbench

The deck `decks/study/idle_stability.sp` contains the main stage alone with ideal passives. The runner `decks/study/run_idle.sh` writes one `point.sp` per point, runs `ngspice -b` in its own folder under `build/study/idle/<point>/` with a copy of the kit's `.spiceinit`, one thread and a fixed seed, and collects every figure into `build/study/idle/results.tsv`. A point fails if ngspice exits non-zero, if the log holds an error or a failed measurement, or if any expected figure is missing or not a number.

| Part | Value |
|---|---|
| Main switch | `sg13_hv_nmos w=1520u l=0.45u ng=304`, kit card `cornerMOShv.lib` (rfmode 0) |
| Drain pad capacitance | 1.21 pF to ground |
| DC feed | 1.078 nH to VDD1, series R for Q = 79 at f0 |
| 2 f0 trap | L2 = 1.213 nH with 1.556 ohm, C2 = 0.870 pF across it, drain to `tank` |
| Output | C1 = 1.427 pF from `tank` to ground, 20 pF block, 50 ohm load |
| Gate bond wire L4 | gate to an ideal VB1 source, series R for Q = 40 at f0 |
| Driver with RF off | 3 pF coupling, L3 = 1 nH (Q = 79) to VDD2 = 1.2 V, C3 for resonance at 1.41 f0, 1 kohm to ground |
| Disturbance | 1 mA for 50 ps (10 ps edges) into the gate, 30 ns after the start |

The transient starts from zero (`uic`) and ramps VDD1, VB1 and VDD2 over 20 ns, so the start-up itself is the first disturbance. The step is held at 5 ps at most and the run ends 25 ns after the kick. Peak-to-peak ringing of `v(gate)` and `v(drain)` is measured from 1 to 3 ns after the kick (early) and from 20 to 25 ns after it (late). The decay ratio is late over early. A ratio below 0.1 is classed as decaying, 0.1 to 0.9 as slow, 0.9 to 1.1 as sustained and above 1.1 as growing. The drain ratio gives the same class as the gate ratio at every point except two damping points near the 0.9 boundary, so only the gate ratio is tabulated.

L4 is sized once, at tt, 27 C, VDD1 = 1.0 V and VB1 = 1.27 V, and then held for every point. C_GG is taken at 2 f0 from the reactance of the impedance into the gate of a separate copy of the switch with its drain at VDD1, because the card's gate resistance sits in series with the gate. This gives C_GG = 2.83 pF. The driver path adds 0.79 pF at 2 f0, and L4 comes out at 0.292 nH with 0.112 ohm.

An AC current of 1 A into the gate gives the gate impedance from 0.5 to 6 GHz at the idle operating point. The deck reports the lowest real part at a crossing where the reactance goes from inductive to capacitive (a parallel resonance). A negative real part there marks an unstable mode.

## Gate resistance of the kit card

The hv nmos card carries a gate resistance made of a distributed part from `rshg` and an offset `rgo` of 35 ohm. For the 304-finger instance ngspice reports rg = 35.07 ohm. The offset enters once per instance and is not divided by the finger count, as the three variants below show (each reported rg is the set `rgo` plus 0.07 ohm). A 35 ohm resistor in series with 2.83 pF is a heavy loss at every frequency of interest, so the stage was run three times with `rgo` altered by `altermod`:

| Variant | rgo (ohm) | rg reported (ohm) | Meaning |
|---|---|---|---|
| kit | 35 (card as is) | 35.07 | one instance of 304 fingers, card unchanged |
| group16 | 1.8421 | 1.91 | the offset once per 16-finger group, 19 groups in parallel |
| finger | 0.11513 | 0.18 | the offset scaled to 304 fingers |

Which value describes the drawn switch is not known from this testbench. The design groups the switch in 16-finger groups, and a netlist written as 19 instances would carry the group16 value. The extracted gate resistance of the drawn cell was not available for this study.

## Results

All figures come from one run of `decks/study/run_idle.sh all` from the repository root on 2026-12-22 at 21:42 UTC (ngspice 45, kit at `/opt/pdk`). The idle drain current and gm do not depend on the variant. The last column is the gate impedance crossing of the finger variant, as real part in ohm at a frequency in GHz.

| Corner | VB1 (V) | VDD1 (V) | Idle current (mA) | gm (S) | Ratio kit | Ratio group16 | Ratio finger | Crossing, finger |
|---|---|---|---|---|---|---|---|---|
| tt 27 C | 1.27 | 0.178 | 50.5 | 0.100 | 0.0085 | 0.016 | 0.0044 | 19.6 at 2.09 |
| tt 27 C | 1.27 | 0.5 | 83.3 | 0.216 | 0.0074 | 0.011 | 0.03 | 24.7 at 2.09 |
| tt 27 C | 1.27 | 1.0 | 93.4 | 0.256 | 0.0071 | 6.2 | 0.999 | -24.4 at 3.71 |
| tt 27 C | 1.27 | 1.1 | 94.4 | 0.258 | 0.0071 | 2.67 | 0.998 | -22.5 at 3.71 |
| tt 27 C | 1.1 | 0.178 | 33.6 | 0.104 | 0.0083 | 0.017 | 0.0073 | 20.1 at 2.09 |
| tt 27 C | 1.1 | 0.5 | 48.9 | 0.187 | 0.0075 | 0.0074 | 0.999 | -59.1 at 3.76 |
| tt 27 C | 1.1 | 1.0 | 53.7 | 0.209 | 0.0075 | 1.39 | 0.999 | -21.7 at 3.77 |
| tt 27 C | 1.1 | 1.1 | 54.3 | 0.211 | 0.0075 | 1.18 | 0.999 | -21.0 at 3.78 |
| tt 27 C | 1.4 | 0.178 | 62.5 | 0.094 | 0.0086 | 0.015 | 0.0034 | 19.5 at 2.09 |
| tt 27 C | 1.4 | 0.5 | 111.7 | 0.224 | 0.0076 | 0.012 | 0.0046 | 23.3 at 2.09 |
| tt 27 C | 1.4 | 1.0 | 128.2 | 0.279 | 0.007 | 0.42 | 0.997 | -30.0 at 3.68 |
| tt 27 C | 1.4 | 1.1 | 129.6 | 0.283 | 0.007 | 4.67 | 0.997 | -26.1 at 3.68 |
| ss 85 C | 1.27 | 0.178 | 35.4 | 0.077 | 0.0088 | 0.019 | 0.0064 | 19.3 at 2.10 |
| ss 85 C | 1.27 | 0.5 | 57.3 | 0.161 | 0.0079 | 0.01 | 0.029 | 23.0 at 2.09 |
| ss 85 C | 1.27 | 1.0 | 64.2 | 0.190 | 0.0078 | 10.1 | 0.999 | -26.4 at 3.80 |
| ss 85 C | 1.27 | 1.1 | 64.9 | 0.192 | 0.0078 | 4.43 | 0.999 | -24.5 at 3.81 |
| ff -40 C | 1.27 | 0.178 | 76.0 | 0.136 | 0.0083 | 0.013 | 0.0034 | 20.0 at 2.09 |
| ff -40 C | 1.27 | 0.5 | 126.2 | 0.295 | 0.0072 | 0.012 | 0.032 | 26.2 at 2.08 |
| ff -40 C | 1.27 | 1.0 | 140.5 | 0.347 | 0.0066 | 4.72 | 0.999 | -23.2 at 3.60 |
| ff -40 C | 1.27 | 1.1 | 141.9 | 0.350 | 0.0065 | 2.85 | 0.999 | -21.4 at 3.60 |

With the kit card every point decays, and the worst ratio is 0.0088. The only parallel-type crossing is near 2.1 GHz with a positive real part of about 11 ohm.

With the group16 gate resistance the stage grows at VDD1 = 1.0 and 1.1 V at every corner and bias, except at tt with VB1 = 1.4 V and VDD1 = 1.0 V, where it rings slowly (0.42). In the late window the drain already reaches up to 2.09 V peak and is still growing.

With the finger gate resistance the stage settles into a limit cycle at VDD1 = 1.0 and 1.1 V at every corner and bias, and at VDD1 = 0.5 V with VB1 = 1.1 V. The oscillation starts from the supply ramp, before any kick. At tt, VDD1 = 1.0 V and VB1 = 1.27 V the gate swings 0.41 V and the drain 2.14 V peak-to-peak, with a drain peak of 2.27 V. The highest drain peak is 2.68 V (ff, -40 C, VDD1 = 1.1 V).

The unstable mode lies at 3.6 to 3.8 GHz, above 1.41 f0. A negative real part at a parallel-type crossing appeared in every one of the 500 points (corner and damping sets) that sustained or grew, and in none that decayed or rang slowly. At VDD1 = 0.178 V every variant decays at every corner.

Note that the idle current alone is 93 mA at tt and 1.0 V, and up to 142 mA at ff, -40 C and 1.1 V.

## Gate damping

Damping was tried in the group16 and finger variants at all 20 points. A series resistor was added to the R of L4 (between L4 and the VB1 source), and a shunt resistor was placed from the gate to the VB1 node. The cost is the power dissipated in the added resistor at f0 for a 1.23 V gate amplitude (2.5 V peak with VB1 at 1.27 V). It is a small-signal estimate at the idle bias (tt, VDD1 = 1.0 V), not a driven large-signal run.

| Variant | Damping (ohm) | Decays | Slow | Sustained or grows | Worst ratio | Loss at f0 (mW) |
|---|---|---|---|---|---|---|
| group16 | series 0.5 | 13 | 5 | 2 | 7.98 | 18.4 |
| group16 | series 1 | 20 | 0 | 0 | 0.0548 | 35.3 |
| group16 | series 2 | 20 | 0 | 0 | 6.2e-06 | 61.4 |
| group16 | shunt 400 | 10 | 1 | 9 | 11.1 | 1.9 |
| group16 | shunt 200 | 11 | 2 | 7 | 12.5 | 3.8 |
| group16 | shunt 100 | 13 | 5 | 2 | 8.43 | 7.6 |
| group16 | shunt 50 | 20 | 0 | 0 | 0.0908 | 15.1 |
| group16 | shunt 20 | 20 | 0 | 0 | 0.00069 | 37.8 |
| finger | series 1 | 9 | 1 | 10 | 1.14 | 35.3 |
| finger | series 2 | 12 | 3 | 5 | 7.88 | 61.4 |
| finger | series 3 | 20 | 0 | 0 | 0.00116 | 76.0 |
| finger | series 4 | 20 | 0 | 0 | 1.7e-07 | 81.6 |
| finger | shunt 100 | 9 | 0 | 11 | 3.07 | 7.6 |
| finger | shunt 50 | 9 | 1 | 10 | 1.04 | 15.1 |
| finger | shunt 20 | 17 | 3 | 0 | 0.324 | 37.8 |

The run also holds series 0.5 and 5 ohm for finger, series 3 to 5 ohm for group16 and shunt 200 and 400 ohm for finger, none of which changes the thresholds above.

A series resistor in the L4 path is expensive because L4 resonates the gate at 2 f0 and is a small reactance at f0, so the full f0 gate current flows through it. A shunt resistor loads the gate swing directly and also lowers the Q of the gate network at f0 and 2 f0. The smallest damping that makes every point decay is 1 ohm in series or 50 ohm in shunt for group16 (35 mW or 15 mW), and 3 ohm in series for finger (76 mW). For finger a 20 ohm shunt brings every point below 1 but leaves three points ringing slowly, at 38 mW. Every one of these costs is comparable to or larger than the 31.6 mW output target of the design, and it would come out of the driver.

For comparison, the kit card's own 35 ohm gate resistance dissipates 15.1 mW at f0 under the same estimate, against 2.9 mW for group16 and 0.40 mW for finger. Any drive-power figure taken with the unchanged card therefore contains this loss.

## Conclusion

The case holds. The idle stage is stable in simulation only because the kit card places 35 ohm in series with the gate of the single 304-finger instance. With that offset applied once per 16-finger group, or scaled to the finger count, the stage oscillates or grows near 3.7 GHz at the nominal VDD1 of 1.0 V and at 1.1 V at every corner, and at the scaled value it reaches a steady drain swing of more than 2 V with no drive applied. A bench that applies full drive and reads settled periods does not exercise this state.

Gate damping that removes the oscillation costs between 15 and 76 mW at f0 in the small-signal estimate. Holding VDD1 low while the RF is off avoids the mode in these runs, because every variant decays at VDD1 = 0.178 V. Holding VB1 below threshold while idle was not simulated.

## Scope

The following was run: the main stage alone, the tt, ss and ff hv MOS corners at 27, 85 and -40 C, VDD1 of 0.178, 0.5, 1.0 and 1.1 V, VB1 of 1.1, 1.27 and 1.4 V at tt and 1.27 V elsewhere, three gate resistance variants, and the damping sets above. The whole run took 318 s of wall time for 501 ngspice runs of 0.46 to 1.10 s each.

The following was not run: the rfmode 1 (non-quasi-static) card, the driver transistor itself, supply and bias networks with their own impedance and decoupling, source and ground bond wires, any extracted layout, mismatch, a driven large-signal check of the damping cost, and idle states with VB1 below threshold. The drain impedance at 1.6 GHz and the -13 mS gate conductance stated in the case were not computed. The unstable mode found here lies near 3.7 GHz instead.
