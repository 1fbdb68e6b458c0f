# Base buffer: saturation headroom of the input stage and output device

The buffer's PMOS input pair takes its inputs near ground (the emitter and V_REF, 7 to 10 mV). Its common source therefore sits one VSG above them, and that VSG must hold two saturated devices in series, the pair itself and the NMOS diode load below it. The tail, a 1:1 copy of the PTAT core's pgate mirror, needs its own VDSsat below vdd, so the same VSG is capped at the slow corner (1.08 V). The corners pull in opposite directions. At ff and 85 C every threshold is low and the VSG is small, while at ss and -20 C it is large and vdd is at its lowest.

We now put a PMOS source follower in front of each pair input. Each follower lifts its input by its own VSG (0.20 V at fast, 0.31 V at tt, 0.39 V at slow), so the pair can run in weak inversion with a low VDSsat and still keep its drains above the loads' VGS. The followers' wells sit on their own sources, which track the gates, so a supply ramp is not coupled into the 210 kohm inputs.

## Failure

Saturation testbench on the extracted core at commit ec4b1e3, VDS - VDSsat:

| device | tt | slow | fast |
|---|---|---|---|
| xin1, xin2 | 33 mV | 62 mV | -6.0, -6.7 mV |
| xout | 44 mV | 66 mV | 10.9 mV |
| xrepout | 40 mV | 54 mV | 17.3 mV |
| xld1, xld2 | 123 mV | 194 mV | 39 mV |

At fast the pair's VSG was 0.37 V. PSP's VDSsat does not fall below about 3.5 kT/q (0.11 V at 85 C) plus half the overdrive, so the pair needed 0.17 V and the diode load, whose VDS is its own VGS of 0.22 V, kept only 39 mV over its VDSsat. The output device and its replica had their cascode gates on the tail node, so their drains sat one cascode VGS below it, at 0.18 V against a VDSsat of 0.17 V.

## Output stage

The cascode gates now come from their own bias, a half-size pgate copy (xcasfeed) into a PMOS diode on ground (xcasbias, 100u/10u), which gives 0.51 to 0.65 V over the corners. The tail sits too high for them at slow, where pbias leaves the replica's cascode little room. The diode on ground does not follow vdd, so a supply ramp does not reach the cascode gates either. The loads went to W/L = 5 (70u/14u), the most that keeps the diode 65 mV over its own VDSsat at fast. The load node is higher with them, so xout and xrepout were halved (81u and 27.05u), which keeps the 3:1 ratio and the 0.2% trim.

## Input pair: what we tried

Every figure below comes from `signoff sim signoff/lna.toml saturation --corner tt,slow,fast` on the extracted core at ec4b1e3 with the output stage above, unless stated otherwise.

**Narrow pair.** A pair of 60u/16u (W/L = 3.75, 960 um2) raises the VSG by 0.32 V at fast and gave 64.6 mV or more on every buffer device. Its gm fell from 0.32 mS to 0.11 mS, so the loads' mismatch counts 2.3 times at the input. The offset sigma at tt doubled from 0.21 mV to 0.42 mV and the gm_re row failed with 8 of its 90 samples outside 0.30 to 0.37 (0.290 to 0.390, `gm_re --samples 30` with `--schematic`). The fast-mode crossover fell from 2.5 MHz to 0.69 MHz.

**Pair wells on vdd.** The body effect adds 105, 77 and 135 mV of VSG at tt, slow and fast, which gave margins of 83, 93 and 63 mV with gm_re inside its limits (`--schematic`). The ramp testbench failed, though. Four of 30 samples settled up to 2.65 us late, because the pair's gate-body capacitance couples the ramping vdd into the two 210 kohm inputs (base_buffer-input-body.md).

**Loads at a lower VGS.** This cannot work, and the reason is worth knowing. With the gates at V_G, the two margins add up to at most V_G + VSG_pair - VDSsat_pair - VDSsat_load. The load's VDSsat has the same 0.11 V floor at 85 C, so with the original 200u/5u pair the sum is at most 0.01 + 0.37 - 0.17 - 0.11 = 0.10 V at fast. Deeper weak inversion moves the margin from the diode to the pair and never gives both 50 mV. The runs with the 200u/5u pair agree:

| loads | xin1, xin2 at fast | xld1, xld2 at fast |
|---|---|---|
| 70u/14u, W/L 5 | -62 mV | 66 mV |
| 100u/10u, W/L 10 | -6.8 mV | 39 mV |
| 141u/7.1u, W/L 20 | 38 mV | 14 mV |
| 200u/5u, W/L 40 | 74 mV | -8.7 mV |

A lower load node also starves the output stage, whose devices are sized for the W/L 5 loads (xout fell from 118 uA to 16 uA at tt with the W/L 40 loads). We did not run gm_re on these.

**Input followers.** The follower adds a shift to the pair's VSG, so the budget becomes a window. At fast the sum must clear the loads' VGS (0.27 V) plus the pair's VDSsat plus the margin. At slow it must stay under 1.08 V less the tail's VDSsat (0.17 V) and its margin. Both the follower and the pair track the threshold, so one gains what the other loses. A follower of 1000u/1u (W/L = 1000) at half the tail's current keeps the spread of its shift to 0.19 V between slow and fast, and the pair's W/L then sets the balance between the tail at slow and the pair at fast:

| pair, 1000 um2 | xtail at slow | xin1, xin2 at fast | xld1, xld2 at fast |
|---|---|---|---|
| 316u/3.16u, W/L 100 | 49.5 mV | 95.5 mV | 65.4 mV |
| 400u/2.5u, W/L 160 | 69.8 mV | 77.2 mV | 65.4 mV |
| 500u/2u, W/L 250 | 86.5 mV | 60.5 mV | 65.4 mV |

We took 400u/2.5u. The follower's fingers stay at 10 um, because wider fingers leave the model's range (20 um fingers add 19 mV to the threshold, 40 um fingers 150 mV).

## Change

| device | before (ec4b1e3) | after | reason |
|---|---|---|---|
| xfeedin, xfeedref | | 40u/2u on pgate | half the tail's current for each follower |
| xfollowin, xfollowref | | 1000u/1u, ng 100, well on source | lift each input by 0.20 to 0.39 V, 1000 um2 for offset |
| xin1, xin2 | 200u/5u, gates on nin and nref | 400u/2.5u, gates on shiftin and shiftref | W/L 160 balances the tail at slow against the pair at fast |
| xld1, xld2 | 100u/10u | 70u/14u | diode 65 mV over its own VDSsat at fast |
| xcasfeed, xcasbias | | 40u/2u on pgate, 100u/10u PMOS diode to ground | cascode gates at 0.51 to 0.65 V |
| xrepcas, xoutcas | gates on tail | gates on casbias | drains of xrepout and xout clear their VDSsat |
| xrepout, xout | 54.1u and 162u | 27.05u and 81u | higher load node, same currents |

The pair's wells stay on the tail. With the followers in front, the pair's gate-body capacitance would now couple into low-impedance nodes, but wells on vdd would add 77 mV of VSG at slow, where the tail has no room for it.

## Figures after the change

Saturation testbench, buffer devices (`saturation --corner tt,slow,fast`):

| device | tt | slow | fast |
|---|---|---|---|
| xtail | 337 mV | 70 mV | 637 mV |
| xin1, xin2 | 241, 242 mV | 370, 371 mV | 78, 77 mV |
| xld1, xld2 | 143, 142 mV | 209, 207 mV | 65, 66 mV |
| xrepout | 122 mV | 135 mV | 100 mV |
| xrepcas | 237 mV | 113 mV | 379 mV |
| xpdiode | 350 mV | 417 mV | 265 mV |
| xpull | 257 mV | 106 mV | 425 mV |
| xout | 126 mV | 149 mV | 92 mV |
| xoutcas | 327 mV | 414 mV | 224 mV |

The row itself still misses at every corner on the PTAT core's own devices (xcore.xptat.xnt0 to xnt2 at -19 mV at fast), which are treated separately. The testbench does not name the new bias devices. An operating point of the same deck gives xfollowin and xfollowref 208, 308 and 86 mV, xfeedin and xfeedref 707, 516 and 914 mV, xcasfeed 436, 265 and 618 mV, and xcasbias 358, 435 and 264 mV at tt, slow and fast.

gm_re over 30 mismatch samples (`gm_re --samples 30 --corner tt,slow,fast`):

| corner | gm_re | offset sigma |
|---|---|---|
| tt | 0.316 to 0.344 | 0.158 mV |
| slow | 0.325 to 0.356 | 0.147 mV |
| fast | 0.311 to 0.337 | 0.174 mV |

The offset is lower than at ec4b1e3 (0.21 mV at tt) because the pair's gm at tt rose from 0.32 mS to 0.51 mS, which shrinks the loads' share. The followers add their own threshold mismatch and a length term (2 nm sigma on L = 1 um moves the current by 0.2%), which by estimate cost about as much as the pair.

Other rows, each with `--corner tt,slow,fast`:

| row | command | tt | slow | fast | limit |
|---|---|---|---|---|---|
| buffer_loop | `loops` | 58.2 deg | 59.6 deg | 58.6 deg | at least 45 deg |
| ptat_loop | `loops` | 69.3 deg | 74.2 deg | 67.6 deg | at least 45 deg |
| startup | `ramp` (10 samples) | 0 us | 0 us | 0 us | at most 1 us |
| wake | `wake` | 0.21 us | 0.54 us | 0.18 us | at most 1 us |
| wake_mismatch | `wake` (10 samples) | 0.47 us worst | 0.55 us worst | 0.49 us worst | at most 1 us |
| wake_gap | `wake` | 0.26 us | 0.53 us | 0.23 us | at most 1 us |
| power | `wake` | 1.39 mW | | | at most 1.6 mW |
| pd_current | `wake` | | | 410 nA | at most 100 nA (stretch, missed before too) |
| s11 | `ac` | -24.5 dB | -16.6 dB | -22.5 dB | at most -10 dB |
| gain | `ac` | 19.5 dB | 18.3 dB | 15.8 dB | at least 10 dB |
| rf_stability | `ac` | 1.012 | 1.012 | 1.012 | at least 1 |
| nf | `noise` | 3.07 dB | 2.32 dB | 4.06 dB | at most 5 dB |
| iip3 | `two_tone` | 0.23 dBm | -1.30 dBm | 0.60 dBm | at least -3 dBm |
| function | `function` | 19.8 dB | 18.9 dB | 17.2 dB | at least 10 dB |
| function_ready | `function` | 1.392 us | 1.392 us | 1.392 us | 1.25 to 1.41 us |

The fast mode now crosses at 3.0 to 3.7 MHz, against 0.69 MHz with the narrow pair, and the followers' pole costs some of its phase margin. The followers add 49 uA, about 59 uW at tt.

## Open

With 30 samples instead of its row's 10, the ramp testbench gave no value for tt samples 11 and 12. Its operating point, which sets the final current, failed to converge there (gmin and source stepping both failed), and the transient operating point that ngspice falls back on is the unpowered state. A DC sweep of vdd from 0 to 1.2 V on the same two decks reaches the right point, and with that as the final current both samples settle before the ramp ends. The operating point of this deck is fragile without the change too. An operating point of the ramp deck at tt over seeds 1 to 30 fails at seed 2 with the narrow-pair buffer and at none with the buffer of ec4b1e3. A nodeset on pgate alone did not help at seed 11.

The tail, xcasfeed, xfeedin and xfeedref are all copies of the PTAT core's pgate mirror (80u/2u, or half of it). If that mirror is widened, every copy must be widened by the same factor, or the buffer's currents fall with it.

The followers have since become 2000u/2u and the loads 100u/20u, for offset (the note on gm R_E's spread).
