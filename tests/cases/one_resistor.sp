one-resistor deck for the run.sh tests
vone one 0 1
rone one 0 1k
.control
op
echo "one_figure = 1"
.endc
.end
