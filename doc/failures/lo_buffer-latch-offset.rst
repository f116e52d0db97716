Stage 2 latch offset in lo_buffer at ss_hot with a small input
==============================================================

The first cut (54 fF coupling cap, stages of 2/4, 5/10 and 14/28 µm, a 1/2 µm latch on stage 2) passed at tt but failed in benches/dev/lo_buffer.sp at ss_hot with 0.3 V per side. There lo_p and lo_n had duty cycles of 34.3% and 68.3% and swings of 0.89 V and 0.86 V. The waveforms showed stages 1 and 2 with a gain of only about 1.2 each at 2.44 GHz, so s2p and s2n swung 0.7 V and the latch pulled their mean levels apart (0.48 V against 0.64 V). Without the latch the same run gave 57% duty on both sides, so the chain lacked gain before the latch. We raised the coupling cap to 9 × 9 µm (122 fF) and the stages to 4/8, 8/16 and 16/28 µm, which gives s2p and s2n 1.04 V of swing in that run. After the fix the ss_hot run at 0.3 V gives 50.3% duty on both sides and 1.18 V of swing, with 19 fF on each input.
