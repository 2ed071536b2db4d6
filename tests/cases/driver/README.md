Inputs of tests/test_driver.py, typed out by tests/test_driver.py's write() and gates().

- gap_0p5ns.txt: driver.txt as benches/driver.sp writes it (time, in/ctl/ctlb of cases c and x,
  ctl/ctlb of cases h and l, vddlo), piecewise-linear: CTLB ramps up with the supply over the
  first microsecond; at 2.5 us (IN up) CTLB falls 3.3 -> 0 V in 0.3 ns and CTL rises 0 -> 3.3 V in
  0.3 ns, passing 0.8 V 0.5 ns after CTLB did; the mirror image at 4 us. Cases h and l hold both
  gates at 0.01-0.02 V. Known answers: gap 0.5 ns, rise 1.2 -> 2.2 V 0.0909 ns, no overlap.
