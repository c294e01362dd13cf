* codes: AC at every A code and every f0 code
* ==============================================================================
* codes_fd.sp               busq_fd trim order and f0 step
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

.control
set wr_vecnames
set wr_singlescale
save i(voutp) i(voutn)

* A codes at mid-scale f0 code
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code_a = $code
  reset
  ac dec 400 10meg 160meg
  wrdata codes_a_$code i(voutp) i(voutn)
  destroy
end

* f0 codes at mid-scale A code
alterparam code_a = 8
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code_f = $code
  reset
  ac dec 400 10meg 160meg
  wrdata codes_f_$code i(voutp) i(voutn)
  destroy
end
.endc
.end
