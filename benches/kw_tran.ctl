* one channel transient to $t_stop under the channel's step control
tran 1n $t_stop 0 1n
