* cap_array: Cs of each side and the summing-node parasitic, .ac at 1 MHz

.include $ROOT/build/xschem/cap_array.spice

* Cs: drive one bottom plate and read the current that reaches its top plate
vcsp_bpp cp_bpp 0 dc 0 ac 1
vcsp_sump cp_sump 0 0
vcsp_bpn cp_bpn 0 0
vcsp_sumn cp_sumn 0 0
vcsp_vss cp_vss 0 0
xcsp cp_bpp cp_sump cp_bpn cp_sumn cp_vss cap_array

vcsn_bpp cn_bpp 0 0
vcsn_sump cn_sump 0 0
vcsn_bpn cn_bpn 0 dc 0 ac 1
vcsn_sumn cn_sumn 0 0
vcsn_vss cn_vss 0 0
xcsn cn_bpp cn_sump cn_bpn cn_sumn cn_vss cap_array

* parasitic: drive one top plate with every other port at AC ground
vpp_bpp pp_bpp 0 0
vpp_sump pp_sump 0 dc 0 ac 1
vpp_bpn pp_bpn 0 0
vpp_sumn pp_sumn 0 0
vpp_vss pp_vss 0 0
xpp pp_bpp pp_sump pp_bpn pp_sumn pp_vss cap_array

vpn_bpp pn_bpp 0 0
vpn_sump pn_sump 0 0
vpn_bpn pn_bpn 0 0
vpn_sumn pn_sumn 0 dc 0 ac 1
vpn_vss pn_vss 0 0
xpn pn_bpp pn_sump pn_bpn pn_sumn pn_vss cap_array

* The parasitic is what the driven top plate sends anywhere but to its own
* bottom plate. The two summing nodes swing in opposite directions in the
* circuit, so their mutual capacitance is counted twice, as beta sees it.
.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let cs_p_ff = imag(i(vcsp_sump)) * scale
let cs_n_ff = imag(i(vcsn_sumn)) * scale
let cs_mismatch_pct = 200 * (cs_p_ff - cs_n_ff) / (cs_p_ff + cs_n_ff)
let sum_coupling_ff = imag(i(vpp_sumn)) * scale
let parasitic_p = imag(-i(vpp_sump) - i(vpp_bpp) + i(vpp_sumn)) * scale
let parasitic_n = imag(-i(vpn_sumn) - i(vpn_bpn) + i(vpn_sump)) * scale
let sum_parasitic_ff = real(parasitic_p)
if real(parasitic_n) > real(parasitic_p)
  let sum_parasitic_ff = real(parasitic_n)
end
echo "cs_p_ff = $&cs_p_ff"
echo "cs_n_ff = $&cs_n_ff"
echo "cs_mismatch_pct = $&cs_mismatch_pct"
echo "sum_coupling_ff = $&sum_coupling_ff"
echo "sum_parasitic_ff = $&sum_parasitic_ff"
.endc

.end
