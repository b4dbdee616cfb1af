# testmode ran past its stop points

The first testmode run stopped correctly after each of the first twelve frames and then ran on through the rest of the transient without stopping, at about 45 CPU seconds a frame. A second run of the same deck with a debug line missed its stop after frame 1.

`stop when time = T` needs a time point that lands on T, and the timestep control does not always put one there. Once one stop is missed, the control block never regains control, so the bisection never gets its next input.

The bench now deletes the previous condition and stops with `stop when time > T`, at the first point past T. The next frame's input, test_en and force_code ramps start from the time at which the run actually stopped, read from the last entry of the time vector.
