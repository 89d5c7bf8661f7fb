#!/bin/sh
# CPU time of the calling ngspice

# walk up to the ngspice process
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time.sh: no ngspice process above this shell" >&2
    exit 1
fi

# print user plus system time
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_s = %.2f\n", ($14 + $15) / hz}' /proc/$pid/stat
