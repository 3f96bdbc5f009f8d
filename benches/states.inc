* Control words of the seven states, in the order OFF, DIV_DUAL, DIV_P2,
* DIV_P3, CMB_DUAL, CMB_P2, CMB_P3. The control sources start at 0 (OFF),
* and benches step through the states with alter on their DC values.
vfa fa_in 0 0
vra ra_in 0 0
vfb fb_in 0 0
vrb rb_in 0 0
vsa sa_in 0 0
vsb sb_in 0 0
xbuf_fa fwd_a fa_in vddl 0 sg13g2_buf_2
xbuf_ra rev_a ra_in vddl 0 sg13g2_buf_2
xbuf_fb fwd_b fb_in vddl 0 sg13g2_buf_2
xbuf_rb rev_b rb_in vddl 0 sg13g2_buf_2
xbuf_sa sw_a sa_in vddl 0 sg13g2_buf_2
xbuf_sb sw_b sb_in vddl 0 sg13g2_buf_2
