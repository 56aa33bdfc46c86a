# Kickback offset of the first StrongARM

The first latch, with no compensation, needed ML about 100 mV above VREF to read a match when ML was driven through 10 kOhm and 50 fF. The offset bench could not find a flip inside +-40 mV.

The cause is the gate charge of the input pair. In reset the tail floats near VREF minus a threshold, so the input devices are off. When SAE rises the tail falls, channels form under both input gates and the drains then fall. That charge comes from the inputs. VREF sits on 1 pF and barely moves, while ML on 50 fF drops by about 100 mV before the latch decides. Driving ML through 1 kOhm still left 50 mV.

The fix is an lvt device on each input with its drain and source on that input and its gate on SAE_LOCAL. When SAE rises its channel forms and pulls electrons from the input, which offsets the charge that the input pair draws. Its charge depends on VDD/2 less the lvt threshold, as the pair's does, so it tracks the corners. Sized at 1.9 um2 it leaves a systematic offset of -2.7 to +2.1 mV across the five corners.
