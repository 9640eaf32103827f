* The output buffer's Miller capacitor, one value shared by the IP (cells/notch.sp) and the bench that
* breaks the buffer's loop (benches/buf_loop.sp): design-review.md F6. cap_cmim, square, w = l = cc_side.
.param cc_side=35u
