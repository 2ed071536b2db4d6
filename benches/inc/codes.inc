* gray pins and pd: a logic net's 200 Ohm into kit buffers on VDDL
RGS0 gs0 ga0 200
RGS1 gs1 ga1 200
RGS2 gs2 ga2 200
RGS3 gs3 ga3 200
RGS4 gs4 ga4 200
RGS5 gs5 ga5 200
RGS6 gs6 ga6 200
RPDS pds pda 200
XBG0 g0 ga0 vddl 0 sg13g2_buf_2
XBG1 g1 ga1 vddl 0 sg13g2_buf_2
XBG2 g2 ga2 vddl 0 sg13g2_buf_2
XBG3 g3 ga3 vddl 0 sg13g2_buf_2
XBG4 g4 ga4 vddl 0 sg13g2_buf_2
XBG5 g5 ga5 vddl 0 sg13g2_buf_2
XBG6 g6 ga6 vddl 0 sg13g2_buf_2
XBPD pd pda vddl 0 sg13g2_buf_2
