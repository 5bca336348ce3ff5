# Early-late sampler read late edges as early

The first sampler took div straight into its first TSPC stage. Its threshold sat at about +7 ps at tt in the transistor simulation, so a div edge that came 5 ps after ref still read as early. The cause is the sampler's negative setup time: the first stage keeps following div until the clock foot of the second stage has turned on, which happens well after ref crosses mid-rail.

You fix it by delaying div into the sampler by about the same amount. Two inverters of two regular-threshold fins overshot to about -3 ps. Two inverters of two low-threshold fins put the threshold between -1 and 0 ps at tt, ss and ff, which leaves 4 ps of margin inside the 5 ps budget. The gates of that delay count in the div load, and a one-fin dummy inverter makes the div load equal to the ref load, so the detector keeps its zero at zero offset.
