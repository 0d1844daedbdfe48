* cornerMOSlv sections with one comment that names no speeds
* Typical
.LIB mos_tt
.ENDL mos_tt

* Slow n, Slow p
.LIB mos_ss
.ENDL mos_ss

* Fast n, Fast p
.LIB mos_ff
.ENDL mos_ff

* Skewed, weak pull-down
.LIB mos_sf
.ENDL mos_sf

* Fast n, Slow p
.LIB mos_fs
.ENDL mos_fs
