# Output latch loading the StrongARM unevenly

The offset bench found a systematic offset of 13.5 mV at tt with no mismatch (schematic). Swapping the two StrongARM outputs at the output latch flipped its sign, so the cause was the output latch. Its NAND inputs loaded the two StrongARM outputs differently, because the input capacitance of each gate depends on the latch's state (the NMOS of the side whose output is low sits in triode).

Each StrongARM output now drives one matched inverter, and the output latch is a NOR pair behind them. The systematic offset is now under 0.1 mV.
