#!/bin/sh
# Run time of the ngspice that calls this

# Find the ngspice process above this shell
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "run time: no ngspice above this shell"; exit 0; }

# Print its CPU and wall time
tick=$(getconf CLK_TCK)
awk -v tick="$tick" -v uptime="$(cut -d' ' -f1 /proc/uptime)" '{
    split($0, part, ") "); split(part[2], field, " ")
    printf "\nrun time: %.1f s of CPU, %.1f s of wall\n", (field[12] + field[13]) / tick, uptime - field[20] / tick
}' /proc/$pid/stat
