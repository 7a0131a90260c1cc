# Sinc3 tone case missing full scale

The model's bitstream at ff_hot for a -1 dBFS tone near 100 Hz takes the sinc3 words only from 150 to 3913, because
a word of 4096 needs 46 ones in a row. A decimator whose last comb is one bit too narrow gets every word right modulo
4096, so it passed the tone case with 0 mismatches in 544 words in a sinc3_bench run on a patched copy of the tree
(2026-12-24). The bench therefore also runs a case of 1000 ones followed by 1000 zeros, and fails if the reference
words of that case do not reach both 0 and 4096. The same run gave 59 mismatches in that case, one for each
full-scale word.
