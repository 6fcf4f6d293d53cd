* amtis {{stage}} session of {{cell}}
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set numdgt=10
{{sources}}
