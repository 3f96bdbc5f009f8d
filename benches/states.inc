* The seven states and their control words: one column a state, in the
* order OFF, DIV_DUAL, DIV_P2, DIV_P3, CMB_DUAL, CMB_P2, CMB_P3 (mode codes
* 0, 1, 2, 3, 5, 6, 7). The README's state table is this one.
.control
compose fav values 0 1 1 0 0 0 0
compose rav values 0 0 0 0 1 1 0
compose fbv values 0 1 0 1 0 0 0
compose rbv values 0 0 0 0 1 0 1
compose sav values 0 1 1 0 1 1 0
compose sbv values 0 1 0 1 1 0 1
.endc

* Control sources, at 0 (OFF) until a bench steps them with alter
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
