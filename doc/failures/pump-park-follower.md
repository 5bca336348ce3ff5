# The trim's park node drifted off vcp

The trim splits its current between vcp and a park node that a follower holds at vcp, so the follower's error leaks into vcp through the split resistors, one step for about 2.5 mV at code 32. Operating points of the bias block and the pump with no mismatch at vdd/2 showed four causes, one after the other.

| Seen | Cause | Fix |
|---|---|---|
| code 0 leaked −139 nA at tt, two steps, and code +1 bled the wrong way | the follower's load mirror and pair saw drain levels 0.17 V apart | the load's sources sit on resistors that lift its diode near vcp |
| −572 nA at ss | the pmos and nmos cells differed by 5%, from the turn mirror's drain level, and the follower absorbed it | cascodes hold trim_n and the turn mirror at one drain level |
| −390 nA at ss | an slvt pair at ss and 125 C ran near zero gate drive and lost 17 mV to its drain levels | the pair is lvt |
| −75 nA at ss | the pair's 1024 copies on vcp leaked gate current | 512 copies |

Then the follower rang. With the load's resistors alone its mirror pole fell near 200 MHz, under its unity gain, and the trim current rang at 2.5 GHz by ±50 nA in the pump bench's quiet windows at tt. A 1 pF load on the park node instead slowed it to a 3 ns swing at ss that the quiet windows could not read. Fix: capacitors bypass the load's resistors above 80 MHz and 0.3 pF on the park node holds its unity gain near 400 MHz. At ss the follower's tail sat 0.05 V from vdd at the lock point, so it has its own diode with no source resistor.
