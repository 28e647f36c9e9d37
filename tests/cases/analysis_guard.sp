* Analysis guard case: a good sweep, then one that cannot run
vsource a 0 dc 1 ac 1
rload a 0 1k

.control
set wr_singlescale

* Good sweep, written
set previous = $curplot
ac dec 10 1k 1meg
strcmp same $curplot $previous
if $same = 0
  echo "Error: the good sweep made no plot"
  quit 1
end
wrdata good.txt v(a)

* Sweep with a negative stop time, which ngspice refuses without a plot
set previous = $curplot
tran 1n -1u
strcmp same $curplot $previous
if $same = 0
  echo "Error: the refused transient made no plot"
  quit 1
end
wrdata bad.txt v(a)
.endc
.end
