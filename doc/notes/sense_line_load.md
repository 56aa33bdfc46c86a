# Compensation devices loading the match line

The first compensation device had its gate on the input and its channel switched by SAE_LOCAL, so it released its channel charge when SAE rose. It cancelled the kickback well (ML moved by +20 and -30 mV), but its channel is formed during the whole reset phase once ML passes a threshold. It added about 16 fF to ML during precharge, roughly a third of the line, right in the range where the trip inverter and the DONE detector read the ramp. At ss_cold that extra charge would delay DONE, and with it SAE, by several hundred picoseconds.

The device was turned around, with the gate on SAE_LOCAL and drain and source on the input. In reset it is off and adds only its junctions and overlap, so the SA loads ML with 13 to 18 fF (tt) instead of 24 to 31 fF. The cost is that a miss line is lifted by up to about 230 mV at ff_hot during the evaluation, which is still about 0.45 V below VREF.
