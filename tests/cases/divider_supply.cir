* divider on a swept supply
.param rtop=1k
vsupply supply 0 dc 12
rtop supply mid {rtop}
rbottom mid 0 3k
.end
