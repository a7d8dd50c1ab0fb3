# T_g sweep froze a random point

The first T_g sweep with the GRO scramble in the model read a settled DJpp of 26 to 48 ps at N = 8 and 12 (model, tt, T_g at 0.900 to 1.111 ns), worse than the sweep without the scramble. Each run started 0.05 % fast, ran the track gear at shift 3 for 60 periods and at shift 9 after that, and took the peak-to-peak output phase over the last 40 of 150 periods.

The cause was the procedure, not the scramble. With the scramble every period's Δ carries about ±1 count of noise, and at shift 3 each count moves the code by 1/8 LSB, about 0.05 % at N = 8 in band 4. Over 60 periods the ring wandered by ±0.2 %. The switch to shift 9 then froze whatever point the wander had reached, and the last 40 periods showed that frozen frequency error as a sawtooth. A run without the scramble at N = 8 and T_g = 1.000 ns showed the known dead zone instead: the exact window difference stayed at +0.07 quanta while ctrl's mean Δ read zero.

The settled error is now taken from the bias of the quantiser, with the loop held still: the run starts from PRESET a quarter quantum off balance, with the track shift at 10, and the mean of ctrl's Δ is compared with the exact window difference of the same periods over 800 periods. The settled loop leaves minus that bias as its correction every period, which is its sawtooth. A dead zone shows as a bias near the offset (a quarter quantum, 25 ps at T_g = 1 ns), and a working scramble as a bias near zero within its standard error, about 0.8 quanta divided by the square root of the period count.
