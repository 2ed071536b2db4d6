* The regulator's reference input: 5 pF, a cap_cmim of 57.7 um x 57.7 um (1.5 fF/um2).
XCLOAD out 0 cap_cmim w=57.7u l=57.7u
