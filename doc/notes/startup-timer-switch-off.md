# Switching off the timer's pgate copy steps the PTAT current

The first timer had its own pgate copy behind a series PMOS switch, which opened once the fast interval ended. The switch opened at about 0.78 us after en. The copy's drain then rose to vdd and the channel charge it gave back moved pgate up by about 5 mV, so the PTAT current fell by 5% and took about 0.2 us to recover (wake_tt.sp of the block testbench, which the project does not keep, with the switch in place). That falls right on the buffer's handover. We dropped the switch. The timer now runs from the start-up detector's copy, which stays on while the block is enabled, so the only steady draw is that copy's 46 uA and about 4 uA in the starved pull-up. Other blocks that switch pgate copies on or off will give pgate the same kind of step, and the PTAT loop (crossover about 1.5 MHz) takes roughly 0.1 to 0.2 us to recover from it.
