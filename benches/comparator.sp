stub
V1 a 0 {vdd}
R1 a 0 1k
.control
set num_threads=1
op
echo "x_stub = 1"
.endc
.end
