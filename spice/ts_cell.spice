* ts_cell: cascode and steering switches of one source
.subckt ts_cell SRC OUTP OUTN DUMP PG NG DG VBC AVDD wc=4u nc=8 ws=2u ns=4

* junction geometry from the kit's finger formulas, odd and even counts
.param oc={nc-2*floor(nc/2)} os={ns-2*floor(ns/2)}
.param cad={oc>0.5 ? wc*(0.34u+(nc-1)/2*0.38u) : wc*0.19u*nc}
.param cas={oc>0.5 ? wc*(0.34u+(nc-1)/2*0.38u) : wc*(0.68u+(nc-2)/2*0.38u)}
.param cpd={oc>0.5 ? 2*(wc*((nc-1)/2+1)+0.34u+(nc-1)/2*0.38u) : (wc+0.38u)*nc}
.param cps={oc>0.5 ? 2*(wc*((nc-1)/2+1)+0.34u+(nc-1)/2*0.38u) : 2*(wc*(2+(nc-2)/2)+0.68u+(nc-2)/2*0.38u)}
.param sad={os>0.5 ? ws*(0.34u+(ns-1)/2*0.38u) : ws*0.19u*ns}
.param sas={os>0.5 ? ws*(0.34u+(ns-1)/2*0.38u) : ws*(0.68u+(ns-2)/2*0.38u)}
.param spd={os>0.5 ? 2*(ws*((ns-1)/2+1)+0.34u+(ns-1)/2*0.38u) : (ws+0.38u)*ns}
.param sps={os>0.5 ? 2*(ws*((ns-1)/2+1)+0.34u+(ns-1)/2*0.38u) : 2*(ws*(2+(ns-2)/2)+0.68u+(ns-2)/2*0.38u)}

* cascode, about 8 uA per 4u finger at full current on the 1 mA range
XC COM VBC SRC AVDD sg13_hv_pmos w={wc*nc} l=0.5u ng={nc} ad={cad} as={cas} pd={cpd} ps={cps}

* switches with the bulk on the common node
* the lower threshold keeps the cascode saturated at 0.6 V out, 2.7 V and -40 C
XSP OUTP PG COM COM sg13_hv_pmos w={ws*ns} l=0.45u ng={ns} ad={sad} as={sas} pd={spd} ps={sps}
XSN OUTN NG COM COM sg13_hv_pmos w={ws*ns} l=0.45u ng={ns} ad={sad} as={sas} pd={spd} ps={sps}
XSD DUMP DG COM COM sg13_hv_pmos w={ws*ns} l=0.45u ng={ns} ad={sad} as={sas} pd={spd} ps={sps}
.ends ts_cell
