Slitau model: comparator noise at its trip bias
.include @HEADER@
.include @NETLIST@
@INCLUDES@
.csparam supply={vdd}

* The header selects KLU, which can't run .noise, so this deck goes back to the sparse solver.
.option sparse

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* sense node at the trip point through the ladder at the 10 pF lock code, with the node's
* 10 pF sensor and 2 pF parasitic, so the ladder's kT/C is in too
Vbias top 0 dc @TRIP_V@ ac 1
Xladders sense_a ta1 ta2 ta3 ta4 ta5 top sense_b tb1 tb2 tb3 tb4 tb5 sense_b 0 slitau_ladders
Csa sense_a 0 10p
Cpa sense_a 0 2p
Xcore top 0 en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 bit_high bit_high bit_high bit_high bit_high bit_high
+ pwm_a pwm_b pwm_diff vdd 0 slitau_core

* branch B idle, every switch open
Vsense_b sense_b 0 0
Rtb1 tb1 0 1g
Rtb2 tb2 0 1g
Rtb3 tb3 0 1g
Rtb4 tb4 0 1g
Rtb5 tb5 0 1g

* codes from resistive sources
Vbit_high bit_high_src 0 {vdd}
Rbit_high bit_high_src bit_high 1k
Vca0 ca0_src 0 {@CA0@*vdd}
Vca1 ca1_src 0 {@CA1@*vdd}
Vca2 ca2_src 0 {@CA2@*vdd}
Vca3 ca3_src 0 {@CA3@*vdd}
Vca4 ca4_src 0 {@CA4@*vdd}
Vca5 ca5_src 0 {@CA5@*vdd}
Rca0 ca0_src ca0 1k
Rca1 ca1_src ca1 1k
Rca2 ca2_src ca2 1k
Rca3 ca3_src ca3 1k
Rca4 ca4_src ca4 1k
Rca5 ca5_src ca5 1k

.control
set num_threads=1

* Noise is read at the first-stage output, which stays linear at the trip bias while the later
* stages saturate on the smallest offset. Its gain divides the later stages' noise away.
noise v(@STAGE@) vbias dec 20 1 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
echo "figure stage_gain = $&gain"
setplot noise2
echo "figure stage_noise_v = $&onoise_total"

* The sense node alone must show the kT/C of its ladder, or the rhigh devices make no noise.
noise v(sense_a) vbias dec 20 1 10g
setplot noise4
echo "figure sense_noise_v = $&onoise_total"
op
let stage = v(@STAGE@)
let sense = v(sense_a)
echo "figure stage_v = $&stage"
echo "figure sense_v = $&sense"
.endc
.end
