# 27 Pin mean offset averaged over a part of a period

The clock bench's mean of XI - XO was taken over the whole window, which ends part way through a period. Its figure then moved with the window's length, by 4.5 mV between a window of 42.6 periods and one of 39.3 periods at ss, while the means over whole periods agreed within 0.3 mV. The offset is now averaged over the whole periods of the window, and a test checks it on two sines with a known offset.
