* Error amplifier loop gain with the bias block's currents

* The erramp_loop block bench sinks the amplifier's bias from ideal 5 uA sources. Two
* opposite sources cancel them here, and the bias block sinks the bias instead, so the
* input pair runs at the constant-gm current of each corner.
.include benches/blocks/erramp_loop.sp

vsupplyd VDDD 0 {vddd}
icancelp 0 IBP 5u
icanceln 0 IBN 5u
xbias VDD VDDD 0 IB_REF IBP IBN IB_BUF BIAS_OK bias
* the diodes of the refbuf's and the pass stage's bias inputs, sized as in those blocks
xrefload IB_REF IB_REF VDD VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xbufload IB_BUF IB_BUF VDD VDD sg13_hv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.end
