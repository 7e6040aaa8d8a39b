#!/bin/sh
# Prints the CPU time of the ngspice that runs this script, and its start and end in seconds since boot,
# for the run record.
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(cut -d' ' -f2 /proc/$pid/stat)" = "(ngspice)" ] && break
    pid=$(cut -d' ' -f4 /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time.sh: not started from ngspice" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" -v now="$(cut -d' ' -f1 /proc/uptime)" \
    '{ printf "cpu_s = %.1f\nrun_start_s = %.2f\nrun_end_s = %.2f\n", ($14 + $15) / tick, $22 / tick, now }' /proc/$pid/stat
