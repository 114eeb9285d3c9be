# Behavioural model

The behavioural model (verilog/sar_adc8.v) converts a held differential input exactly as the numpy SAR loop of the split-capacitor DAC does (hadtile/benches/sar.py), with the weights that the weights bench measured, and adds the converter's asynchronous timing. On the falling edge of CLKS it samples VINP - VINN and puts one half on each top node with opposite signs. The first decision compares the raw sample. Each decision then stores its bit in D and moves that bit's plates: the higher side's VREF half falls to VSS and the lower side's VSS half rises to VREF, while a single-unit bit (weight 8 or 1) rises on the lower side only. After the eighth decision RDY rises. CLKS high stops a conversion and clears D and RDY.

The model needs Icarus Verilog with SystemVerilog enabled (`iverilog -g2012`), because its analog ports are `real` ports.

## Ports

| Port | Type | Function |
|---|---|---|
| VINP, VINN | input real | Differential input in volts, sampled on the falling edge of CLKS |
| CLKS | input | Sample clock, high tracks and low converts |
| D[7:0] | output | Output code, offset binary. Each bit is set when it is decided, and the code is valid while RDY is high |
| RDY | output | Rises with the eighth decision, falls when CLKS rises |
| VREF | input real | DAC reference in volts, which scales every plate step |
| VCM, VDD, VSS | input real | Kept for the symbol's pin order, not used by the model |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| WEIGHTS | tests/cases/weights_tt.hex | Weights file, read with $readmemh |
| OFFSET | 0.0 | Comparator offset in V. A decision is high when the top-node difference exceeds it, so every code edge moves up by OFFSET |
| NOISE | 0.0 | Comparator input noise in V rms, drawn for each decision with $dist_normal in steps of 1e-6 of NOISE |
| SEED | 1 | Seed of the noise |
| STROBE_NS | 1.5 | CLKS fall to the first strobe |
| DECISION_NS | 1.0 | Strobe to decision, for every decision |
| SETTLE_NS | 3.5 | Decision to the next strobe: register, driver, DAC settling and comparator reset |

Decision k (0 to 7) is made STROBE_NS + DECISION_NS + k (DECISION_NS + SETTLE_NS) after CLKS falls. With the defaults the decisions come at 2.5 ns and every 4.5 ns after it, and RDY rises 34.0 ns after CLKS falls. A 20 MHz clock with 5 ns of tracking leaves 45 ns.

Each decision of the model also fires the event `decided` with its result in `higher`, which the testbench uses to record the bit sequence.

## Weights file

The weights file holds the 24 bottom-plate weights of the weights bench, in differential top-node volts per volt, as 64-bit IEEE doubles in hex, so that the model reads every weight without rounding. The P side comes first and then the N side. Each side lists its steps from bit 64 down to bit 1, the H half and then the L half of a split bit, and the single plate of bits 8 and 1. The first line names the generator, and every word is followed by its net and value as a comment. To renew the committed file after a weights bench run at tt:

```
make verilog-weights      # build/weights/tt.json to tests/cases/weights_tt.hex
```

The committed tests/cases/weights_tt.hex was written from the weights bench's tt run in `make test` (`signoff run signoff/sar_adc8.toml`) on commit 0e6386f, on signoff's own extraction of the dac. That run gave a peak DNL of -0.024 LSB (code 224) and a peak INL of -0.047 LSB (code 49), with an LSB of 12.83 mV, the tt figures of [Benches](benches.md#weights). Note that these are the weights of the dac alone, and the assembled converter's steps will be smaller (see the architecture's verification section).

The model stops with $fatal when the file is missing, when a word is unreadable or absent, when the file holds more than 24 words, or when a weight is not between 1e-6 and 1. A short word (fewer than 16 hex digits) is read by $readmemh as a tiny number and is caught by that range.

## Testbench

The testbench (verilog/sar_adc8_tb.v) converts a list of held inputs, one a clock period. Each line of its input file holds VINP and VINN as hex doubles. CLKS is high for 5 ns while the input is applied, and the line of each conversion is printed just before CLKS rises again:

```
conversion 2 vinp 0.17849263386442094 vinn 1.621507366135579 bits 00001111 code 15 decisions 8 ready 34.000 at 2.500 7.000 11.500 16.000 20.500 25.000 29.500 34.000
```

The bits are the decisions in their order, the code is read from D, and the times are in ns after the falling edge of CLKS. A conversion that did not finish prints `ready none`. If RDY or D are still set just after CLKS rises, the testbench prints a line that starts with `error:`. Its parameters pass the model's parameters through, and PERIOD_NS, TRACK_NS, VREF_V and VCM_V set the clock and the supplies.

## Check against the SAR loop

`make verilog-test` runs `python3 -m hadtile.behavioural check`, which `make test` runs after the ring check and before signoff. It reads the codes of tests/cases/logic_codes.txt (one code a line), the same list that the transistor-level logic bench uses. For each code it finds the centre of the code's bin from the numpy SAR loop's edges on the same weights (for codes 0 and 255, half an end-point LSB beyond the outer edge), drives VINP and VINN about 0.9 V, and converts them with the model in Icarus. Every bit sequence and code must equal those of the numpy SAR loop on the difference that the model samples, and every conversion must raise RDY. The target fails with a clear message when iverilog or vvp is not on PATH.

On 2026-12-21, with these weights, `make verilog-test` gave these conversions, all equal to the SAR loop, with RDY at 34.0 ns:

| Code | Differential input (mV) | Bits |
|---|---|---|
| 0 | -1635.647 | 00000000 |
| 1 | -1622.785 | 00000001 |
| 15 | -1443.015 | 00001111 |
| 16 | -1430.429 | 00010000 |
| 63 | -827.652 | 00111111 |
| 64 | -814.683 | 01000000 |
| 85 | -545.261 | 01010101 |
| 127 | -6.551 | 01111111 |
| 128 | +6.551 | 10000000 |
| 170 | +545.261 | 10101010 |
| 240 | +1443.015 | 11110000 |
| 254 | +1622.785 | 11111110 |
| 255 | +1635.647 | 11111111 |

Codes 16, 85 and 170 are added to the required ten. Code 16 lies at the carry into bit 16, where an error of the single bit 8 or of the LSB side shows as DNL, and codes 85 and 170 alternate the direction of every step.

## Check against a transistor-level run

`hadtile.behavioural.compare(conversions)` takes a list of (input, bits, code), with the differential input in V, the decisions as a string MSB first and the code as an integer. It converts every input with the model and returns one line for each conversion whose bits or code differ, so an empty list means exact agreement. Give `weights=` for the weights of the same run and any model parameter (OFFSET, NOISE, the delays) as a keyword. The transistor-level logic bench is not written yet, so this comparison has not been run.

## Tests

tests/test_behavioural.py runs the model in Icarus. It requires exact agreement with the SAR loop at the listed codes, at every third bisected code edge and at 301 inputs across full scale. An input 1 nV either side of an edge converts to the code on its side. An offset of +5 mV or -3 mV moves every tested edge by its value, within 1 nV. The tests also check the decision times against the delay parameters, a CLKS rise that ends a conversion after three decisions, noise that repeats with its seed, a standard deviation of the codes of about 1 LSB at 13 mV rms, and the failures on a missing or garbled weights or codes file and a missing iverilog. A wrong bit or a wrong code must each be reported by `compare`.

The model does not model DAC settling, kickback, the comparator's offset shift between decisions, tracking of the input switch, or a decision that never resolves.
