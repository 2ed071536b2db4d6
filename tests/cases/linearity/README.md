Inputs of tests/test_linearity.py, written by hand for the project.

- dnl_plus_0p3_at_64.txt: the ideal transfer VREFL + (VREFH-VREFL)(2B+1)/256 (VREFH 1.1 V,
  VREFL 0.5 V) with codes 64..127 raised by 0.3 LSB, so the step 63 -> 64 has DNL +0.3 (before the
  endpoint fit rescales the LSB by 0.3/127).
