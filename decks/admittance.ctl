alter vfa dc = $point_a
alter vfb dc = $point_b

* node A driven
alter vfa ac = 1
alter vfb ac = 0
ac lin 1 $frequency $frequency
let m_omega = 2 * pi * real(frequency)
let ac_go_a = -real(i(vfa))
let ac_c_aa = -imag(i(vfa)) / m_omega
let ac_gm_b = -real(i(vfb))
let ac_c_ba = -imag(i(vfb)) / m_omega
print ac_go_a ac_c_aa ac_gm_b ac_c_ba
destroy all

* node B driven
alter vfa ac = 0
alter vfb ac = 1
ac lin 1 $frequency $frequency
let m_omega = 2 * pi * real(frequency)
let ac_gm_a = -real(i(vfa))
let ac_c_ab = -imag(i(vfa)) / m_omega
let ac_go_b = -real(i(vfb))
let ac_c_bb = -imag(i(vfb)) / m_omega
print ac_gm_a ac_c_ab ac_go_b ac_c_bb
