#!/usr/bin/env python3
"""block_lyrdb_count.py RUN_DIR_OR_FILES...: count DRC markers in KLayout .lyrdb files.
Prints the total and the count per rule (category); exit 0 always (the caller decides)."""
import glob, os, sys
import xml.etree.ElementTree as ET
files = []
for a in sys.argv[1:]:
    files += sorted(glob.glob(os.path.join(a, "*.lyrdb"))) if os.path.isdir(a) else [a]
total, per = 0, {}
for f in files:
    root = ET.parse(f).getroot()
    items = root.find("items")
    for it in (items if items is not None else []):
        cat = (it.findtext("category") or "?").strip("'")
        per[cat] = per.get(cat, 0) + 1
        total += 1
print("LYRDB_FILES %d" % len(files))
print("LYRDB_TOTAL %d" % total)
for k, v in sorted(per.items(), key=lambda kv: -kv[1]):
    print("LYRDB_RULE %s %d" % (k, v))
