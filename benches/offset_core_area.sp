* Input offset of the core alone, area mismatch only
* The kit adds a width and length spread of 3 nm to every instance whatever its size, which a
* device of many fingers drawn as one instance takes once and an extraction takes once a finger.
* Setting both to zero leaves only the threshold and mobility terms, which scale with the area.
.param sg13g2_hv_nmos_dw_mm=0 sg13g2_hv_nmos_dl_mm=0 sg13g2_hv_pmos_dw_mm=0 sg13g2_hv_pmos_dl_mm=0
.include benches/offset_core.sp
.end
