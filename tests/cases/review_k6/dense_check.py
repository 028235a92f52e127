#!/usr/bin/env python3
"""Written timing tables against every point of full dense sweeps, as a share of the pruning limit."""
import re,sys,bisect
lib=open(sys.argv[1]).read()
def tables():
    for cm in re.finditer(r'\n  cell \((\w+)\) \{(.*?)\n  \}',lib,re.S):
        for m in re.finditer(r'timing \(\) \{(.*?)\n      \}',cm.group(2),re.S):
            body=m.group(1)
            pin=re.search(r'related_pin : "(\w+)"',body).group(1)
            sense=re.search(r'timing_sense : (\w+)',body).group(1)
            w=re.search(r'when : "([^"]*)"',body)
            for g in re.finditer(r'(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);',body,re.S):
                s=[float(x) for x in g.group(2).split(',')]; l=[float(x) for x in g.group(3).split(',')]
                v=[[float(x) for x in row.split(',')] for row in re.findall(r'"([^"]*)"',g.group(4))]
                yield cm.group(1),pin,sense,w.group(1) if w else None,g.group(1),s,l,v
def interp(s,l,v,x,y):
    def seg(ax,z):
        i=min(max(bisect.bisect_right(ax,z)-1,0),len(ax)-2); return i,(z-ax[i])/(ax[i+1]-ax[i])
    i,a=seg(s,x); j,b=seg(l,y)
    return (1-a)*(1-b)*v[i][j]+a*(1-b)*v[i+1][j]+(1-a)*b*v[i][j+1]+a*b*v[i+1][j+1]
pts={}
removed_loads=set()
cells=set()
for deck in sys.argv[2:]:
    d=open(deck).read()
    head=d[:d.index('* every arc and output edge')]
    def avec(name): return [float(x) for x in re.findall(r'compose '+name+r' values ([^\n]*)',head)[-1].split()]
    cells.add(re.search(r'^xdut .* (\S+)$',d,re.M).group(1))
    inputs=re.findall(r'^vpin_(\w+) ',d,re.M)
    names=[x for x in re.findall(r'^vpin_\w+ (\w+) ',d,re.M)]
    grid=d[d.index('* every arc and output edge'):]
    slews=[float(x)*1e9 for x in re.search(r'compose slews values ([^\n]*)',grid).group(1).split()]
    loads=[float(x)*1e12 for x in re.search(r'compose loads values ([^\n]*)',grid).group(1).split()]
    if len(loads)==19: removed_loads.update(loads[i] for i in (11,13,15,17))
    pin_of=avec('arc_pin'); pos=avec('arc_positive'); side={n:avec('side_'+p) for p,n in zip(inputs,names)}
    for line in open(deck[:-5]+'.out'):
        if not line.startswith('PT '): continue
        f=dict(kv.split('=',1) for kv in line.split()[1:])
        a=int(f['arc']); rise=int(f['rise'])
        st={n:int(side[n][a]) for n in names}
        key=(names[int(pin_of[a])],int(pos[a]),rise,slews[int(f['slew'])],loads[int(f['load'])])
        pts.setdefault(key,[]).append((st,float(f['delay'])*1e9,abs(float(f['second'])-float(f['first']))*1e9))
def holds(when,st):
    if when is None: return True
    e=when.replace('&',' and ').replace('|',' or ').replace('!',' not ')
    return eval(e,{},{k:bool(v) for k,v in st.items()})
allworst=[]
for cell,pin,sense,when,kind,s,l,v in tables():
    if cell not in cells: continue
    rise=1 if kind in ('cell_rise','rise_transition') else 0
    positive={'positive_unate':[1],'negative_unate':[0],'non_unate':[0,1]}[sense]
    worst=(0,None); over=[]; worst_removed=(0,None); worst_row=(0,None)
    agg={}
    for (p,ps,r,x,y),rows in pts.items():
        if p!=pin or r!=rise or ps not in positive: continue
        agg.setdefault((x,y),[]).extend((dl if kind.startswith('cell') else sl) for st,dl,sl in rows if holds(when,st))
    for (x,y),vals in agg.items():
        if not vals: continue
        ref=max(vals); got=interp(s,l,v,x,y)
        share=abs(got-ref)/max(0.025*abs(ref),0.001)
        if share>worst[0]: worst=(share,(x,y,ref,got))
        if share>1: over.append((share,x,y,ref,got))
        if y in removed_loads and share>worst_removed[0]: worst_removed=(share,(x,y,ref,got))
        if y in removed_loads and any(abs(x-b)<1e-9 for b in s) and share>worst_row[0]: worst_row=(share,(x,y,ref,got))
    if worst[1] is None: print(cell,pin,sense,when,kind,'no points'); continue
    wr=worst_removed
    print(f'{cell} {pin} {sense} when={when} {kind}: worst share {worst[0]:.3f} at slew {worst[1][0]:.4g} ns load {worst[1][1]:.4g} pF ref {worst[1][2]:.5g} table {worst[1][3]:.5g}; points over {len(over)}; at removed loads worst {wr[0]:.3f}'+(f' (slew {wr[1][0]:.4g} load {wr[1][1]:.4g} ref {wr[1][2]:.5g} table {wr[1][3]:.5g})' if wr[1] else '')+(f'; on a written row {worst_row[0]:.3f} (slew {worst_row[1][0]:.4g} load {worst_row[1][1]:.4g})' if worst_row[1] else ''))
    for o in sorted(over,reverse=True)[:6]: print('    over %.3f slew %.4g load %.4g pF ref %.5g table %.5g (%+.2f%%)'%(o[0],o[1],o[2],o[3],o[4],100*(o[4]-o[3])/o[3]))
