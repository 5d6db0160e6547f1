# Doubler pump node short of vdd at slow

## What failed
At slow (0.55 V, 0 C), with the output switching a switch load every cycle, the first doubler's boosted rail peaked at 1.74 vdd and fell to 1.37 vdd as the output switched on. The low pump node settled near 0.47 V instead of 0.55 V, so each half period started from a short precharge.

## Cause
The cross-coupled precharge NMOS were drawn at minimum length. In sg13_lv the threshold falls with length up to about 0.35 um (at slow and 0.55 V, a 1 um wide device gives 3.2 uA at 0.13 um and 13 uA at 0.35 um). Once the load had pulled the high pump node down to about 1.75 vdd, the minimum-length device ran out of overdrive before the low node reached vdd, and the deficit fed on itself.

## Fix
The precharge NMOS are drawn at 0.35 um (0.3 um wide, which also keeps their gate and junction load off the pump nodes). The low node now reaches vdd within the half period at slow, and the rail peaks at 1.89 vdd or more under the same load.
