# Damaged waveform files that the pulse extractor took

A review fed the pulse extractor damaged copies of real bench files. Three of them were read
without complaint and gave a wrong figure, and three were refused with a message that named the
wrong cause.

With code bits ca0 and ca1 swapped, the lock reader printed a final code of 14 where the run had
locked at 13. Nothing in the extractor tied the codes to the pulses, so any code sequence passed.
The same blindness hid a real hazard, because d_cosim can lose a logic output on its way to the
analog side without a word. The readers for lock, offset, sensitivity and power now redo the
range logic's update from every conversion's pulses, in the logic's own integer arithmetic, and
refuse a run whose next code is not among the results. The count is taken as the one or two
whole samples that the continuous-time width allows (1 ns of slack for the drivers and bridges),
and a pulse that ends within 50 ns of the ex fall may also count as a clip, because the logic's
window closes about 20 ns ahead of the analog ex. In differential mode both codes must equal the
one update from the larger count. The error names the conversion, the counts and the codes.

A file with 300 ns of rows missing across the last pwm fall read a fill of 79.72 % instead of
79.64 %, and the offset file with the same gap gave −0.147 % instead of −0.294 %, because the
extractor interpolated straight across the gap. The post lines now pass the deck's largest step
(`--max-step 17.3n` for the whole-circuit decks), and every larger step in the file is refused.

A lock file cut 20 ns after the last ex fall gave a settle figure of 2 where the whole file gave
99, because the code update that follows the last conversion reaches the ladders about 0.3 µs
after ex falls and was not in the file. A file must now run at least 1 µs past its last ex fall.
Every bench runs about 2 µs past it.

The three wrong causes were these. A UTF-8 byte-order mark at the start of the file ended up in
the first header name and was reported as "found ''", so the byte-order mark is now named before
decoding. An inverted ex was reported as "run ended early?", because its off-phases looked like
on-phases one short. Every bench starts with en low, so an ex that is high at the start of the
file is now refused as inverted. With ex swapped with pwm_a the extractor guessed a wrong time
scale. It now looks at the period and the duty cycle of the column: a period of 10 µs with a duty
cycle far from 50 % is not the excitation, a duty cycle of 50 % with another period is a wrong
time scale, and a period of 10 µs with a duty cycle just off 50 % is a late or early ex edge.
