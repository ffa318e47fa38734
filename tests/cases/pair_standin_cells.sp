* Pair stand-in cells
* Each device is an exponential current sink from its drain to S, so the tail current
* divides as exp(vid/nvt) whatever the drain voltage. nvt is fixed here, so .temp has no effect.
.param nvt=40m isat=1u cdrain=10f

.subckt igm_pair_centroid GA GB DA DB S VSS
ba DA S i = isat * exp((v(GA) - v(S)) / nvt)
bb DB S i = isat * exp((v(GB) - v(S)) / nvt)
ca DA VSS {cdrain + extra_a_cc}
cb DB VSS {cdrain + extra_b_cc}
.ends igm_pair_centroid

.subckt igm_pair_interdigitated GA GB DA DB S VSS
ba DA S i = isat * exp((v(GA) - v(S)) / nvt)
bb DB S i = isat * exp((v(GB) - v(S)) / nvt)
ca DA VSS {cdrain + extra_a_id}
cb DB VSS {cdrain + extra_b_id}
.ends igm_pair_interdigitated

.subckt igm_pair_dense GA GB DA DB S VSS
ba DA S i = isat * exp((v(GA) - v(S)) / nvt)
bb DB S i = isat * exp((v(GB) - v(S)) / nvt)
ca DA VSS {cdrain + extra_a_dn}
cb DB VSS {cdrain + extra_b_dn}
.ends igm_pair_dense
