* olegrayladder: 7-bit Gray-code R-2R reference DAC, the whole analog circuit (hand-written)
.include ogl_bias.sp
.include ogl_core.sp
.include ogl_buffer.sp

.subckt olegrayladder VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 PD OUT
* bias: 5 uA beta multiplier; PB feeds the buffer's pMOS mirrors, PDH is PD at 3.3 V
Xbias VDDH VDDL VSS PD PB PDH ogl_bias
* core: drivers, DPDT switches and the rail-swapping R-2R ladder; LAD is its Thevenin output
Xcore VDDH VDDL VSS VREFH VREFL G6 G5 G4 G3 G2 G1 G0 LAD ogl_core
* buffer: two-stage Miller, OUT clamped to VREFL in power-down; its unity-gain loop is closed here,
* OUT to INN, so a stability bench can break it
Xbuf VDDH VSS PB PDH LAD OUT VREFL OUT ogl_buffer
* estimated wire loads between the blocks (the kit's wire-load capacitor)
* LAD: ~150 um of Metal2 from the ladder's last node to the buffer's input pair
XCWLAD LAD VSS cparasitic c=15f
* PB: ~200 um from the bias to the buffer's mirrors
XCWPB PB VDDH cparasitic c=20f
* PDH: ~200 um from the bias's shifter to the buffer's power-down switches
XCWPDH PDH VSS cparasitic c=20f
* OUT: ~100 um to the pad-side port (the 5 pF load is the regulator's, in the benches)
XCWOUT OUT VSS cparasitic c=10f
.ends olegrayladder
