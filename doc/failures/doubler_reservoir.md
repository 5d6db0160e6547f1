# Doubler end level low with a reservoir capacitor

## What failed
The first doubler put a reservoir capacitor on the boosted rail behind the pump and drove the output from that rail. With a pump of 10 um sides, a reservoir of 8 um sides and a refn switch load (2 um NMOS and 10 fF), it ended its high phase at 1.71 vdd at typical and 1.74 vdd at slow, no margin on the 1.7 vdd that the specification asks for at slow with mismatch.

## Cause
The pump only tops the rail up at clock edges, by a fraction Cpump/(Cpump + Creservoir) of the deficit. The reservoir carried each cycle's load and level-shifter charge into the next one, so the rail sat well below 2 vdd before the load took its share.

## Fix
The reservoir is gone. The output takes its charge from whichever pump node is high, and that node is replaced by a freshly precharged one at every clock edge. With the same load, a pump of 14 um sides gives 1.80 vdd at typical and 1.82 vdd at slow. Each instance now has a pump sized for its own load (cpump, 14 to 18 um sides).
