# Noise runs stopped on operating points

The jitter estimate runs `.noise` with every ring node held at a voltage taken from the transient. Some of those bias points leave an inverter of the clock or tap buffers with both devices nearly off, and ngspice then warns of a singular matrix or a failed gmin stepping before its source stepping finds the point. The estimate first read those warnings as failures and stopped, although every run had finished. With the converter four times larger the same happened at more of the points.

The buffer runs failed for a different reason. With the detector as the load of the input buffers, the detector's DC point could not be found while its inputs swept through mid-supply, and the sweep aborted.

You now treat only a failed source stepping, an abort, an error or an iteration limit as a failure, and each reader refuses a missing or short output file, so a run that did not finish still stops the estimate. The input buffers are loaded with one inverter of 11 fins, the gate load of the detector's clock input, in place of the detector.
