# Divider hit flop and short inj pulses

The hit flop is a static master-slave flop, and its slave must be written while its clock is high. Clocked straight from inj through two local inverters, it failed in the divider testbench at ss_hot with 200 ps pulses, where hit stayed 1 after a pulse in a closed window. Larger write devices fixed that case, but a scratch run with 60 ps pulses (the narrow end of the pulse_gen range) still failed at tt and at ss_hot, because the local clock never reached full swing for long enough.

The flop is now clocked by a stretched copy of inj. An AOI21 latch is set directly by inj on an nMOS gate and cleared by its own output after five inverter delays, so its high time is the longer of the inj pulse and about 0.8 ns at tt (1.1 ns at ss_hot). The set side wins over the clear side while inj is high, so a wide pulse gives one clock edge only. With 60 ps pulses, hit read 1, 0, 1, 0 in the four test positions at tt and at ss_hot. The flop now samples window A about 150 ps after the inj edge at tt and 190 ps at ss_hot, which adds to the margin after window A opens and is far from its close.
