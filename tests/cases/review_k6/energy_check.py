#!/usr/bin/env python3
"""Internal energy of sweep points against runs at a fixed fraction of their fine step."""
import os,re,shutil,subprocess,sys,tempfile,concurrent.futures
KIT=os.environ.get('KIT','/opt/pdk/ihp-sg13g2')
WORK=os.environ.get('WORK',tempfile.gettempdir())
deckpath=sys.argv[1]; deck=open(deckpath).read(); share=float(sys.argv[2])
grid_part=deck[deck.index('* every arc and output edge'):]
slews=[float(x) for x in re.search(r'compose slews values ([^\n]*)',grid_part).group(1).split()]
loads=[float(x) for x in re.search(r'compose loads values ([^\n]*)',grid_part).group(1).split()]
arc_part=deck[:deck.index('* every arc and output edge')]
def avec(name): return [float(x) for x in re.findall(r'compose '+name+r' values ([^\n]*)',arc_part)[-1].split()]
inputs=re.findall(r'^vpin_(\w+) ',deck,re.M)
pin_of=avec('arc_pin'); pos=avec('arc_positive'); side={p:avec('side_'+p) for p in inputs}
head=deck[:deck.index('.control')]
head=re.sub(r'^vmark.*\n|^rmark.*\n|^\.nodeset.*\n','',head,flags=re.M)
pts={}
for l in open(deckpath[:-5]+'.out'):
    if l.startswith('PT '):
        f=dict(kv.split('=',1) for kv in l.split()[1:])
        pts[(int(f['arc']),int(f['rise']),int(f['slew']),int(f['load']))]=f
def energy(rise,charge,vstart,vend,load):
    return 1.2*(-charge-(load*(vend-vstart) if rise else 0))
def sweep_energy(rise,f,load):
    # a sweep that prints its load charge nets it off as the library does
    if 'qload' in f: return 1.2*(-float(f['charge'])-(float(f['qload']) if rise else 0))
    return energy(rise,float(f['charge']),float(f['vstart']),float(f['vend']),load)
def run(key):
    a,rise,si,li=key; f=pts[key]
    p=inputs[int(pin_of[a])]; in_rise=rise if pos[a]==1 else 1-rise
    ramp=slews[si]/0.6; src=''
    for q in inputs:
        if q==p:
            lo,hi=(0,1.2) if in_rise else (1.2,0)
            src+=f'vpin_{q} {q} 0 pulse({lo} {hi} 1e-11 {ramp} {ramp} 1 2)\n'
        else: src+=f'vpin_{q} {q} 0 {1.2*side[q][a]}\n'
    h=re.sub(r'^vpin_.*\n','',head,flags=re.M)
    h=re.sub(r'^cload (\S+) 0 \S+',lambda m:f'cload {m.group(1)} 0 {loads[li]}',h,flags=re.M)
    h=h.replace('vss VSS 0 0\n','vss VSS 0 0\n'+src)
    step=share*float(f['tmax']); tstop=float(f['tend'])
    out=re.search(r'^cload (\S+)',h,re.M).group(1).lower()
    text=h+f""".control
tran {step} {tstop} 0 {step}
meas tran q integ i(vdd) from=1e-11 to={tstop}
meas tran vb find v({out}) at=1e-11
let last = length(time) - 1
let ve = v({out})[last]
echo "R $&q $&vb $&ve"
quit
.endc
.end
"""
    d=tempfile.mkdtemp(dir=WORK)
    open(d+'/deck.cir','w').write(text)
    shutil.copy(os.path.join(KIT,'libs.tech/ngspice/.spiceinit'),d)
    env=dict(os.environ,PDK_ROOT=os.path.dirname(KIT),PDK=os.path.basename(KIT),OMP_NUM_THREADS='1')
    o=subprocess.run(['ngspice','-b','deck.cir'],cwd=d,capture_output=True,text=True,env=env).stdout
    r=[l.split() for l in o.splitlines() if l.startswith('R ')][0]
    q,vb,ve=map(float,r[1:])
    return key,(q,vb,ve,energy(rise,q,vb,ve,loads[li])),sweep_energy(rise,f,loads[li]),f

keys=[tuple(int(x) for x in k.split(',')) for k in sys.argv[3:]]
with concurrent.futures.ThreadPoolExecutor(int(os.environ.get('J','2'))) as ex:
    for key,(q,vb,ve,e),esw,f in ex.map(run,keys):
        print('E',','.join(map(str,key)),'ramp %.4g load %.4g'%(slews[key[2]],loads[key[3]]),
              'sweep charge %s vend %s energy %.5g | ref charge %.6g vend %.6g energy %.5g | energy diff %+.2f%%'%(
              f['charge'],f['vend'],esw,q,ve,e,100*(esw-e)/e),flush=True)
