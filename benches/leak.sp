* limiter leakage at 2.0 V storage
vsup supply 0 pwl(0 0 1u 2.0)
rsup supply vstore 1k
xlim vstore 0 limiter

.control
set num_threads=1
tran 10n 40u
meas tran draw avg i(vsup) from=30u to=40u
meas tran vmin min v(vstore) from=30u to=40u
if vmin > 1.99
  let ileak_na = -draw * 1e9
  echo "ileak_na = $&ileak_na"
end
.endc
.end
