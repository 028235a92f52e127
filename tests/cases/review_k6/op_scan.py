#!/usr/bin/env python3
"""Operating point of every input vector with and without the half-supply nodeset."""
import itertools,os,re,shutil,subprocess,sys,tempfile
KIT=os.environ.get('KIT','/opt/pdk/ihp-sg13g2')
NET=os.path.join(KIT,'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')
text=open(NET).read()
def subckt(cell):
    m=re.search(r'^\.subckt '+cell+r' ([^\n]*)\n(.*?)^\.ends',text,re.M|re.S|re.I)
    ports=m.group(1).split(); nodes=[]
    for l in m.group(2).splitlines():
        if l[:1] in 'Xx':
            t=l.split(); pos=[x for x in t[1:] if '=' not in x][:-1]
            for n in pos:
                if n.upper() not in [p.upper() for p in ports] and n.lower() not in [x.lower() for x in nodes] and n!='0': nodes.append(n)
    return ports,nodes
def run(cell,nodeset,tag):
    ports,nodes=subckt(cell)
    ins=[p for p in ports if p not in ('VDD','VSS') and p not in ('X','Y','Q','Q_N')]
    d=tempfile.mkdtemp(prefix=f'{cell}_{tag}_')
    shutil.copy(os.path.join(KIT,'libs.tech/ngspice/.spiceinit'),d)
    src=''.join(f'v{p} {p} 0 0\n' for p in ins)
    ctl=''
    for vec in itertools.product([0,1],repeat=len(ins)):
        ctl+=''.join(f'alter v{p} = {1.2*b}\n' for p,b in zip(ins,vec))
        ctl+='op\n'+'echo "OP '+''.join(map(str,vec))+' '+' '.join(f'$&v(xdut.{n.lower()})' for n in nodes)+'"\ndestroy all\n'
    ns='.nodeset '+' '.join(f'v(xdut.{n.lower()})=0.6' for n in nodes) if nodeset and nodes else ''
    deck=f"""scan\n.lib cornerMOSlv.lib mos_tt\n.include {NET}\n.option num_threads=1\n{ns}\nvdd VDD 0 1.2\nvss VSS 0 0\n{src}xdut {' '.join(ports)} {cell}\n.control\n{ctl}quit\n.endc\n.end\n"""
    open(d+'/deck.cir','w').write(deck)
    env=dict(os.environ,PDK_ROOT=os.path.dirname(KIT),PDK=os.path.basename(KIT),OMP_NUM_THREADS='1')
    o=subprocess.run(['ngspice','-b','deck.cir'],cwd=d,capture_output=True,text=True,env=env).stdout
    return nodes,{l.split()[1]:[float(x) for x in l.split()[2:]] for l in o.splitlines() if l.startswith('OP ')}
for cell in sys.argv[1:]:
    nodes,a=run(cell,False,'plain'); _,b=run(cell,True,'nodeset')
    worst=(0,None)
    for vec in a:
        for n,x,y in zip(nodes,a[vec],b[vec]):
            if abs(x-y)>worst[0]: worst=(abs(x-y),(vec,n,x,y))
    print(cell,len(a),'vectors',len(nodes),'nodes; worst change %.3g V'%worst[0],worst[1])
