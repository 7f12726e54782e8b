# Read word-line pulse shorter than the bench edge

wake_read reads its cells with a word-line pulse sized for about 60 mV at the slowest corner, which takes only 75 to 100 ps, because the column's 16 cells and the macro's input load give a pair of about 45 fF and a cell's read current of some 70 uA. With the bench's 80 ps source edges, a 70 or 80 ps pulse never lifted the word-line driver's output at ss_cold and fs_hot: every read of those runs was wrong (16 and 17 errors), while 90 ps gave 44 to 53 mV and 100 ps gave 124 mV (signoff sim of scratch copies of the deck on 2026-12-25).

The word-line inputs now have 20 ps edges of their own, so the driver sees a full pulse and the split grows smoothly with the width: 17 to 20 mV at 60 ps, 70 to 97 mV at 80 ps. The pulse is 75 ps. In the CI run named in the README (extracted core) the release-cycle read sees 58.2 mV at fs_hot, the slowest corner for a read, and 77 to 202 mV elsewhere, against 61.9 mV and 81 to 218 mV for a settled read of the same bit.
