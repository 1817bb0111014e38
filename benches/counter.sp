counter bench: two frames of counts, saturation, stop and MSB-first reads
* ============================================================
* counter.sp  Counts, saturation, stop flag and serial read
* ============================================================

* sequencer outputs through 1 kOhm into the row drivers
RCNT      cnts     cnta     1k
RSCK      scks     scka     1k
RSHIFT    shifts   shifta   1k
RSTG      stgs     stga     1k
RCLR      clrs     clra     1k
XBCNT     vddd 0 cnta   cnt   rowbuf
XBSCK     vddd 0 scka   sck   rowbuf
XBSHIFT   vddd 0 shifta shift rowbuf
XBSTG     vddd 0 stga   stg   rowbuf
XBCLR     vddd 0 clra   clr   rowbuf

* row lines, 1 pF of wire and the other 255 cells' gates, estimated
CLCNT     cnt      0        6p
CLSCK     sck      0        7p
CLSHIFT   shift    0        12p
CLSTG     stg      0        5p
CLCLR     clr      0        8p

* counter, and the column readout input with its wire on DOUT
XDUT      vddd 0 cnt d clr stg shift sck dout  counter
XLOADN    doutb    dout     0        0     sg13_hv_nmos  w=1u l=0.45u
XLOADP    doutb    dout     vddd     vddd  sg13_hv_pmos  w=2u l=0.45u
CLINE     dout     0        20f

.include $ROOT/benches/counter_vectors.inc

.end
