# Static error sweep lost its operating point or its step

The first sweeps of the pump bench held vcp at the lock voltage through 1 Ω for the operating point, then set that resistor to 1 PΩ and started the transient with an `.ic` of the lock voltage on vcp, the zero node and vctrl. At tt the no-mismatch case ran, but seed 1's transient operating point went to NaN at every node ("Transient op failed"). Without the `.ic` it converged, but with vcp floating at DC. An ideal switch from the hold source that opened 0.1 ns into the run converged, but seed 2's transient then stalled at 19.1 ns, with ngspice naming the switch.

The hold is now a behavioural conductance, the hold source's voltage difference times a control that ramps from 1 S to nothing 0.5 ns into the run, so the operating point holds vcp without an `.ic` and nothing switches abruptly. Seed 2 at tt still stalled at the same moment, 1.1 ns after a reference edge, with a 200 ps or a 50 ps largest step at 0.01 fC, and ran through at 0.1 fC. A sweep whose step stalls now runs again at 0.1 fC and the bench says so; on the no-mismatch sweep at tt that tolerance moved the charges by up to 0.015 fC and the residual by 0.9 ps.
