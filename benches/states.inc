* Control words of the seven states, in the order OFF, DIV_DUAL, DIV_P2,
* DIV_P3, CMB_DUAL, CMB_P2, CMB_P3. Benches step through them with
* alterparam on the parameters fa ra fb rb sa sb of the control sources.
.param fa=0 ra=0 fb=0 rb=0 sa=0 sb=0

vfa fa_in 0 {fa*vddl}
vra ra_in 0 {ra*vddl}
vfb fb_in 0 {fb*vddl}
vrb rb_in 0 {rb*vddl}
vsa sa_in 0 {sa*vddl}
vsb sb_in 0 {sb*vddl}
xbuf_fa fwd_a fa_in vddl 0 sg13g2_buf_2
xbuf_ra rev_a ra_in vddl 0 sg13g2_buf_2
xbuf_fb fwd_b fb_in vddl 0 sg13g2_buf_2
xbuf_rb rev_b rb_in vddl 0 sg13g2_buf_2
xbuf_sa sw_a sa_in vddl 0 sg13g2_buf_2
xbuf_sb sw_b sb_in vddl 0 sg13g2_buf_2
