# 22 Bit skew read as code steps in the search run

The first typical search run descended from 15 to 2 and rose SETTLED, but its check failed with the sequence 15 14 15 13 12 15 11 and so on. The four code bits pass through separate kit buffers and cross mid-supply a few nanoseconds apart, so a step from 14 to 13 shows 15 or 12 for one or two 50 ns samples. The code trace now drops any code held for less than 1 µs, a thousandth of the shortest wait. A test places one-sample glitches at every step of a clean descent and expects the clean sequence.
