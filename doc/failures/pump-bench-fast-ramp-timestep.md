# Bench transient stopped at supply and enable edges

With the default tolerances, the pump bench's transient collapsed its time step near 0.25 V of the 1 ns supply ramp, and at ff again 2 ns after the enable edge of a bias copy ("Timestep too small"). The second case came with icp_ref of the unloaded copy kicked above vdd by the gate of noff_icp, where no device pulls it back. A smaller maximum step also avoided the first case, but made the run several times longer.

The bias decouples icp_ref to vdd with 200 fF, the bench sets `chgtol=1e-18` and `trtol=3`, and the bench fails the run if the transient ends before its stop time, so an aborted run can never be read as a result. A stacked-device version of the preset buffer, with its mid nodes rising above vdd at the enable edge, aborted at ff even with a tighter abstol, so the buffer uses single 42 nm devices.
