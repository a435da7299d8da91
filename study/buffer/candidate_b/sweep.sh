#!/bin/sh
here=$(cd "$(dirname "$0")" && pwd)
deck=${1:-$here/buffer_b.cir}
out=${2:-$here/../../../build/study/buffer_b}
mkdir -p "$out"

for point in tt:27 tt:-40 tt:85 ss:-40 ss:85 ff:-40 ff:85 sf:-40 sf:85 fs:-40 fs:85; do
    corner=${point%%:*}
    temp=${point#*:}
    dir=$out/${corner}_$temp
    mkdir -p "$dir"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$dir/.spiceinit"
    sed -e "s|\$PDK_ROOT|$PDK_ROOT|" -e "s/^\.lib \(.*\) tt$/.lib \1 $corner/" -e "s/^\.temp .*/.temp $temp/" "$deck" > "$dir/buffer_b.cir"
    (cd "$dir" && OMP_NUM_THREADS=1 ngspice -b buffer_b.cir > log.txt 2>&1)
done

python3 - "$out" <<'PY'
import os, re, sys
out = sys.argv[1]
points = ["tt_27", "tt_-40", "tt_85", "ss_-40", "ss_85", "ff_-40", "ff_85", "sf_-40", "sf_85", "fs_-40", "fs_85"]
rows = []
for point in points:
    text = open(os.path.join(out, point, "log.txt")).read()
    values = dict(re.findall(r"^RESULT (\S+) (\S+)", text, re.M))
    thd = re.findall(r"THD: ([0-9.eE+-]+) %", text)
    values["thd04"], values["thd05"] = (thd + ["nan", "nan"])[:2]
    rows.append((point, values))
keys = []
for _, values in rows:
    keys += [k for k in values if k not in keys]
print("corner " + " ".join(keys))
for point, values in rows:
    print(point + " " + " ".join("%.4g" % float(values.get(k, "nan")) for k in keys))
PY
