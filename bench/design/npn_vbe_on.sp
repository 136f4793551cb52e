beam-wake npn13G2 turn-on design deck
* ============================================================================
* npn_vbe_on.sp  Vbe of a one-emitter npn13G2 at 1 uA and its current at 0.45 V
* ============================================================================
* QH and Qref are npn13G2 with Nx = 1. The benches count QH as conducting
* only where its Vbe reaches 0.45 V (model/post.py). This deck gives the
* lowest Vbe that carries 1 uA over the corners (85 C, hbt bcs) and the
* current at 0.45 V there, at Vce = 1 V.

.lib cornerHBT.lib hbt_bcs
.options temp = 85

* Emitter grounded, base at 0.45 V: the collector current there.
vc1 c1 0 1.0
vb1 b1 0 0.45
xq1 c1 b1 0 0 npn13G2 nx=1
* Base grounded, 1 uA drawn from the emitter: Vbe at 1 uA (Vce 1 V + Vbe).
vc2 c2 0 1.0
ie2 e2 0 dc 1u
xq2 c2 0 e2 0 npn13G2 nx=1

.control
op
let ic_at_045_na = -i(vc1) * 1e9
let vbe_1ua_v = -v(e2)
print ic_at_045_na vbe_1ua_v
.endc

.end
