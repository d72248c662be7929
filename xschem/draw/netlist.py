"""SPICE netlist reader for the schematic generator."""
import re


def parse(path):
    lines = []
    for raw in open(path):
        raw = raw.rstrip('\n')
        if raw.startswith('+') and lines:
            lines[-1] += ' ' + raw[1:]
        else:
            lines.append(raw)
    subckts, cur = {}, None
    for line in lines:
        t = re.findall(r"\S+='[^']*'|\S+", line)
        if not t or t[0].startswith('*'):
            continue
        key = t[0].lower()
        if key == '.subckt':
            cur = subckts[t[1].lower()] = {'ports': [p.lower() for p in t[2:] if '=' not in p], 'inst': {}}
        elif key == '.ends':
            cur = None
        elif cur is not None and not key.startswith('.'):
            name = key
            if name[0] == 'c':
                nodes, model, params = t[1:3], 'C', {'value': t[3].lower()}
            else:
                pos = [i for i, x in enumerate(t) if '=' in x]
                end = pos[0] if pos else len(t)
                nodes, model = t[1:end - 1], t[end - 1].lower()
                params = {}
                for x in t[end:]:
                    k, v = x.split('=', 1)
                    params[k.lower()] = v
            cur['inst'][name] = (model, [n.lower() for n in nodes], params)
    return subckts
