# Design notes

Each entry is a failure met while designing, with its cause and its fix. Figures come from schematic simulations at the corner named.

## Sampler and bootstrap

- **Gate rose in 0.1 to 0.15 ns.** A wide top-plate PMOS and the follow device let the turn-on run away, so node a could not follow and S1 saw the whole track-start gap. The rise is now paced by a resistor-limited start path and a long-channel follow device (0.44 ns at fast, 0.63 ns at typ).
- **Bottom plate dipped below ground at track start** and put 1.53 V on the start device. The start path was returned to the bottom plate, which floats until the input device turns on. It now returns to vss.
- **Cascode Vds reached 1.46 to 1.60 V at the end of track.** A strong pull-down collapsed the cascode node while the gate was still near 2.2 V. The pull-down is narrow and current-limited, and the cascode is wide.
- **S1 stalled on at high input** when the gate pull-down went to the bottom plate, because the two series NMOS then had only vdd − vin of drive. The pull-down returns to vss, and a wide top PMOS lets the gate follow the top plate down.
- **The input device reached 1.5 to 1.7 V at the end of track** because the bottom plate fell ahead of the gate. The bottom-plate device stays at 1 um, and the release PMOS is sized so that the top PMOS stays on while the plate falls.
- **Over 9 V on an internal node at power-up** in simulation. The channel charge of a 0.3/4 um device coupled into a floating node in the model. The device was replaced by an rhigh resistor.
- **A phi1 pass device that raised the bottom plate at track start put 1.6 V on the charge PMOS,** because the top plate rose to vdd + vin while the gate was still low. The device was removed.

## Switches and clock generator

- **S3 had a dead zone near mid supply at slow_cold** with its PMOS wells at vdd (5.4 kohm at 0.55 V for 10/10 um). Each S3 PMOS well is tied to its own output.
- **S3 at 160 um pulled node a to −1.44 V at the end of hold** (vstress at fast). Its channel charge went into node a, which floats until S1 turns on, and the kick also coupled into the phase lines. The hold loop hardly needs a low S3 resistance (150 ohm against 0.5 pF is 75 ps), so S3 is now 40 um, about 500 ohm at slow_cold, which puts a pole near 600 MHz into the hold loop.
- **phi1b was 28 to 64 ps late** against phi1 with its real load. Its pass gate and driver were enlarged, and phi1b now leads by 15 to 24 ps.
- **Only 81 ps of dead time into hold at fast**, because phi2 was gated straight from phi1b. phi2 now waits on an inverter that senses phi1 itself (202 ps at fast).

## Hold stage and bias

- **Mirrors were 25 to 60% off** where finger widths differed, because narrow fingers lose about 20% of their current. Every mirror now uses equal finger widths.
- **vbpc sat at 0.22 V** and put the PMOS sources in triode. The vbpc and vbnc diodes were resized.
- **The OTA tail drew 12% too much** at its larger Vds and pushed cmc 15 mV off vbcm. The tail was trimmed by four fingers.
- **The common-mode feedback needed about 20 cycles** to remove a 0.45 V error with a refresh capacitor of half the sense capacitor. The refresh capacitor is now twice the sense capacitor, and the error falls about threefold per cycle.
- **The first track phase after enable pushed cmc 0.36 V below ground** (vstress at fast, 1.68 V on the cmc devices). With en low, the divider was switched off at its bottom, so vocm and vcmi floated to vdd, and the refresh capacitors charged to the full supply. The divider is now switched at its top, so these levels fall to vss when disabled.

## Benches

- **The DC operating point of the noise bench had S1 nearly off in track.** The enable latch of the clock generator holds either state while clk is high, and the operating point settled it disabled, so the phases sat in hold. The bench pulls that latch node up through a noiseless 1 kohm, as en does.
- **Operating points with 1 Tohm references were off by tens of millivolts to volts,** because the gate leakage of the OTA inputs and of the bootstrap devices flows through them. The x nodes take 1 Gohm references, the S1 gates 10 Mohm, and cmc a DC-only servo through 1 Gohm that holds the output common mode at vocm.
