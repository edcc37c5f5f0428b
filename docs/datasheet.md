# zinjectdramclock datasheet (first cut)

The IP multiplies a 100 MHz reference by 6, 7 or 8 and gives four phases of the result, CLK0,
CLK90, CLK180 and CLK270. It runs from one 1.8 V supply (1.71 to 1.89 V) over −40 to 105 °C. Every
figure below comes from the transistor schematic with junction areas and estimated wire loads, in
ngspice 45 with the kit's models; nothing has been extracted yet. Random jitter and phase noise have
not been estimated yet. The rows of the specification and their status are in the README.

## Pins

The control pins are ports of `spice/pll.spice` until the control logic joins it.

| pin | direction | function |
|---|---|---|
| REF | in | 100 MHz reference, CMOS levels |
| EN | in | bias and ring enable (1 = on) |
| FAST | in | 1 bypasses the ring bias filter while the bias settles |
| LOOPEN | in | 1 closes the loop; 0 shorts C1 and C2 (Vd = 0) and parks the pump's CM loop |
| PFDEN | in | 1 enables the phase detector; 0 holds UP = DN = 0 |
| B0, B1, B2 | in | ring current band, binary, B2 the MSB |
| R6, R7, R8 | in | ratio, one-hot; the divider divides by 7 unless R6 or R8 is 1 |
| RSTN | in | divider reset, active low |
| D0 to D3 | in | duty trim of the four outputs, two's complement (D3 weighs −8); 0000 is no trim |
| OE | in | output enable, applied on each phase's own low level |
| CLK0, CLK90, CLK180, CLK270 | out | CMOS clocks, each for a `sky130_fd_sc_hd__clkbuf_8` and 30 fF of wire |
| FB | out | divider output as seen by the phase detector (test point) |
| PERR | out | 1 for a cycle whose UP or DN pulse outlasted the detector's window |
| VDD, VSS | supply | 1.8 V and ground |

## Closed loop

At tt, ÷8, from a 1 ns phase step (run 1 of the README): settled in 253 ns to within ±60 ps, static
phase error +3.6 ps, 4.38 mW from VDD with the outputs on their loads, 0.55 ps peak-to-peak
deterministic jitter on CLK0 in a noiseless run. At slow and fast the loop also locked in the same run, settling in 173 and 283 ns and drawing 4.13 and 4.70 mW.

## Blocks

Each figure is from the block's development deck in `benches/` at tt (27 °C, 1.8 V), with its
inputs driven through a real source impedance and its outputs on their next stage or a stated
estimate. No deck has run mismatch, noise or the extracted layout.

| block | figure at tt | deck |
|---|---|---|
| bias | 9.95 µA a line into a W=2 L=1 consumer; VCM 0.900 V; settles to 1 % in 150 to 172 ns after EN with FAST = 1; 0.12 mW; ring line filtered at 320 kHz; about ±20 % current from −40 to 105 °C | `dev_bias.spice` |
| pfd | reset pulses 207 ps (UP) and 217 ps (DN) with inputs aligned; complement skew 3.8 ps or less; net charge zero at +8 ps REF lead; PERR threshold 0.49 to 0.52 ns; 67 µW | `dev_pfd.spice` |
| cp | Icp = 0.9998 × IREP; charge within 4.2 % of Icp·t at 150 ps; up and down within 0.008 % (nominal schematic); input CM within 0.52 mV of VCM; 0.18 mW at 14 µA | `dev_cp.spice` |
| opamp | 66.7 dB, 222 MHz GBW, 84.6° phase margin in the filter loop, 67.6° as a follower; linear for Vd = ±0.5 V at 1.71 V; 0.40 mW | `dev_opamp.spice` |
| lfrc | R3 12.59 kΩ, C2 15.80 pF, C1 1.050 pF per side (b = 16) | `dev_cp.spice` |
| vco | band 2 at 812 MHz at Vd = 0 with 551 MHz/V; ±0.3 V moves it +20 % and −23 %; IREP 14.1 µA at 800 MHz; 1.40 mW; bands from 505 to 1320 MHz at Vd = 0 | `dev_vco.spice` |
| phbuf | duty 49.5 % at 800 MHz untrimmed, 43.0 to 56.3 % over the trim; delay 0.34 ns; 0.32 mW at 800 MHz | `dev_phbuf.spice` |
| div | ÷6, ÷7, ÷8 exact at 800 MHz; works to 2.6 GHz (÷6) at tt and 2.0 GHz at ss; first FB edge on the third CK edge after RSTN rises; 0.06 mW | `dev_div.spice` |

## Known limits of this first cut

- The vco's band steps shrink from 32 % at code 0 to 6 % at code 7, because its frequency rises
  more slowly than its current at the top; the reach rule holds only near 800 MHz at tt.
- An OE edge within about ±0.1 ps of a phase buffer's sampling instant can give one partial pulse.
- With the bias off at ff and −40 °C a phase buffer leaks 15 µA.
- The pump's common-mode loop acts only during UP and DN pulses, so it corrects slowly in lock
  (about 3 µs).
