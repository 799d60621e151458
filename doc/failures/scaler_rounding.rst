Codes one LSB toward zero from the scaler
=========================================

The sequencer turns the raw count N into the code round(1024 N / 2701), rounded half away from zero and saturated to 4095 and -4096. Its first scaler gave codes one LSB toward zero at 117 magnitudes of N within the 5695 that a conversion can reach, the first at N = 608. N = -4037 gave -1530, where 1024 × 4037 / 2701 = 1530.503 calls for -1531. The logic bench did not see it, because it holds its ten conversions to a 1 LSB bound around the ideal code, and a slip of one LSB stays within that bound.

Cause. The scaler computed (\|N\| × SCALE + OFFSET) >> 26 with SCALE = 25441755, which is not the reciprocal it was meant to be. ceil(1024 × 2^26 / 2701) is 25442236, so every product fell short by about \|N\| × 481 / 2^26 of a code, which is enough to pull a fractional part just above one half back below it.

Fix. The scaler is now a module of its own (rtl/scaler.sv). It computes (\|N\| × 6360559 + 2^23) >> 24, where 6360559 is ceil(1024 × 2^24 / 2701), and saturates when \|N\| is 16384 or more or the result exceeds 4095. Because 2701 is odd, 1024 N / 2701 never lies exactly on a half, and the scaler's result is exact for every \|N\| up to 13595, beyond 10803, the first magnitude that saturates. The logic bench holds this with an exhaustive test (benches/logic/scaler_tb.sv) that loads every 16-bit count and compares the code with (2048 \|N\| + 2701) / 5402 in integer arithmetic, with the sign applied. Its wrong codes are added to the bench's failed checks.

The module takes the count on a load strobe and writes the code on the same clock edge, so the sequencer keeps its timing and raises done on that edge. Its valid output rises with the first code after reset. A serial scaler can keep the same ports and take a fixed number of clocks instead.

Codes moved. The fix raised the magnitude of the code by one LSB at 234 counts within \|N\| <= 5695 (117 magnitudes, each with both signs), and at 838 counts over the whole 16-bit count. The old constant, put back into the new module, fails the exhaustive test with 840 failed checks: those 838 counts, and the load of N = -4037 and the code-hold check that follow the sweep. The bench's decoder in Python (benches/measure.py) already rounded half away from zero, and a unit test now compares it with the integer form at every 16-bit count.

Later change. The one-clock scaler was replaced by a serial one (see the note on the sequencer's area), which takes the count on a load strobe and raises its own done twelve clocks later. The same testbench now checks it at every count from -5695 to 5695, the counts that a conversion can give, and the serial scaler does not saturate, because those counts stay within its twelve quotient bits.
