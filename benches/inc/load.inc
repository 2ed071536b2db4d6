* regulator's reference input: 5 pF (1.5 fF/um2)
XCLOAD out 0 cap_cmim w=57.7u l=57.7u
