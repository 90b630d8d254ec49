* one channel transient to $t_stop under the channel's step control (kw_stepctl.spice)
tran 1n $t_stop 0 10n
echo "cost: transient to $t_stop s"
