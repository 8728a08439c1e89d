"""Read tech/params.tcl (the one file of numbers) from Python: MC(key) -> value."""
import os, re, shlex

TOP = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _tcl_list(s):
    s = s.strip()
    if s.startswith('{') and s.endswith('}'):
        depth = 0
        for i, ch in enumerate(s):
            depth += (ch == '{') - (ch == '}')
            if depth == 0 and i < len(s) - 1:
                break
        else:
            s = s[1:-1]
    out, depth, cur = [], 0, ''
    for ch in s:
        if ch == '{':
            depth += 1
            if depth == 1:
                continue
        elif ch == '}':
            depth -= 1
            if depth == 0:
                out.append(cur); cur = ''
                continue
        if ch.isspace() and depth == 0:
            if cur:
                out.append(cur); cur = ''
        else:
            cur += ch
    if cur:
        out.append(cur)
    return out


def load(path=None):
    mc = {}
    for line in open(path or os.path.join(TOP, 'tech', 'params.tcl')):
        m = re.match(r'\s*set\s+MC\(([^)]+)\)\s+(.*?)\s*$', line)
        if m:
            mc[m.group(1)] = m.group(2)
    return mc


def num(mc, key):
    return float(mc[key])


def nums(mc, key):
    """A list of numbers, or a list of lists of numbers."""
    items = _tcl_list(mc[key])
    res = []
    for it in items:
        parts = it.split()
        res.append([float(p) for p in parts] if len(parts) > 1 else float(parts[0]))
    return res
