* linearity bench: the whole top, 128 codes as DC operating points at OUT, one dc sweep (inc/dc_sweep.inc)
.include inc/supplies.inc
.include inc/codes.inc
.include inc/load.inc
.include inc/dc_sweep.inc
.include inc/top_guides.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* PD: high for the start-up transient's operating point (power-down), released at 50 ns, and low
* (altered) for the sweep
VPDS pds 0 dc {vddl} pwl(0 {vddl} 50n {vddl} 50.3n 0)

* start-up transient: its operating point is power-down at code 0, which has one solution (.ic
* holds these nodes there during that operating point only; the core's latches and rails by its
* guides, inc/top_guides.inc)
.ic v(xdut.pdh)={vdd} v(xdut.xbias.pdhb)=0 v(xdut.xbias.xsh.x)=0 v(xdut.xbias.xsh.y)={vdd}
.ic v(xdut.pb)={vdd} v(xdut.xbias.na)=0 v(xdut.xbias.nr)=0 v(xdut.xbias.st)=0
.ic v(xdut.xbuf.t)={vdd} v(xdut.xbuf.live)=0 v(xdut.xbuf.liveb)={vdd} v(xdut.xbuf.tail)=0
.ic v(xdut.xbuf.d1)=0 v(xdut.xbuf.n1)=0 v(xdut.xbuf.r6)=0 v(out)=0.5

* the sweep's first point: the bias and buffer guided toward the transient's last values, which are
* this corner's and this sample's own (a guess at typical values ran the buffer away at fast_hot)
VTPB tpb 0 0
VTNA tna 0 0
VTNR tnr 0 0
VTST tst 0 0
VTPD tpd 0 0
VTPE tpe 0 0
VTT ttm 0 0
VTLV tlv 0 0
VTLB tlb 0 0
VTTL ttl 0 0
VTS1 ts1 0 0
VTS2 ts2 0 0
VTD1 td1 0 0
VTN1 tn1 0 0
VTLD tld 0 0
VTOU tou 0 0
XGPB xdut.pb tpb gb dcguide_node
XGNA xdut.xbias.na tna gb dcguide_node
XGNR xdut.xbias.nr tnr gb dcguide_node
XGST xdut.xbias.st tst gb dcguide_node
XGPD xdut.pdh tpd gb dcguide_node
XGPE xdut.xbias.pdhb tpe gb dcguide_node
XGT xdut.xbuf.t ttm gb dcguide_node
XGLV xdut.xbuf.live tlv gb dcguide_node
XGLB xdut.xbuf.liveb tlb gb dcguide_node
XGTL xdut.xbuf.tail ttl gb dcguide_node
XGS1 xdut.xbuf.s1 ts1 gb dcguide_node
XGS2 xdut.xbuf.s2 ts2 gb dcguide_node
XGD1 xdut.xbuf.d1 td1 gb dcguide_node
XGN1 xdut.xbuf.n1 tn1 gb dcguide_node
XGLD xdut.lad tld gb dcguide_node
XGOU out tou gb dcguide_node

.control
set num_threads=1
* start-up: PD released at 50 ns; bias, wake timer and buffer settled by 2.5 us at every corner
tran 10n 2.5u 0 20n
let n = length(time) - 1
let x = v(xdut.pb)[n]
alter vtpb dc = $&x
let x = v(xdut.xbias.na)[n]
alter vtna dc = $&x
let x = v(xdut.xbias.nr)[n]
alter vtnr dc = $&x
let x = v(xdut.xbias.st)[n]
alter vtst dc = $&x
let x = v(xdut.pdh)[n]
alter vtpd dc = $&x
let x = v(xdut.xbias.pdhb)[n]
alter vtpe dc = $&x
let x = v(xdut.xbuf.t)[n]
alter vtt dc = $&x
let x = v(xdut.xbuf.live)[n]
alter vtlv dc = $&x
let x = v(xdut.xbuf.liveb)[n]
alter vtlb dc = $&x
let x = v(xdut.xbuf.tail)[n]
alter vttl dc = $&x
let x = v(xdut.xbuf.s1)[n]
alter vts1 dc = $&x
let x = v(xdut.xbuf.s2)[n]
alter vts2 dc = $&x
let x = v(xdut.xbuf.d1)[n]
alter vtd1 dc = $&x
let x = v(xdut.xbuf.n1)[n]
alter vtn1 dc = $&x
let x = v(xdut.lad)[n]
alter vtld dc = $&x
let x = v(out)[n]
alter vtou dc = $&x
alter vpds dc = 0
alter vgbe dc = 1
* the codes: code B's free point is s = 2B + 1
dc vs 0 255 1
set sweep = $curplot
let csw = v(c)
let vsw = v(out)
let points = length(vsw)
if points < 256
  echo "error: the code sweep stopped after $&points of 256 points"
  quit 1
end
setplot new
* the first vector of a plot is its scale: the codes 0..127
let codes = vector(128)
let vouts = vector(128)
let b = 0
while b < 128
  let k = 2*b + 1
  let cb = {$sweep}.csw[k]
  if abs(cb - b) > 0.1
    echo "error: point $&k of the sweep holds no code $&b"
    quit 1
  end
  let vouts[b] = {$sweep}.vsw[k]
  let b = b + 1
end
setscale codes vouts
set wr_singlescale
option numdgt=9
wrdata codes.txt vouts
.endc
.end
