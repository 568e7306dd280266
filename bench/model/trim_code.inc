* ============================================================================
* trim_code.inc   trim code and the TRIM pins it drives
* ============================================================================
* model/model_bench.py rewrites the code line for its --code option.
.param code=64
.param tb6={floor(code/64)}
.param tb5={floor(code/32) - 2*floor(code/64)}
.param tb4={floor(code/16) - 2*floor(code/32)}
.param tb3={floor(code/8) - 2*floor(code/16)}
.param tb2={floor(code/4) - 2*floor(code/8)}
.param tb1={floor(code/2) - 2*floor(code/4)}
.param tb0={code - 2*floor(code/2)}

* ---- each bit follows VDDL or stays at 0 V ---------------------------------
.subckt trim_word vddl trim6 trim5 trim4 trim3 trim2 trim1 trim0
E6 trim6 0 vddl 0 {tb6}
E5 trim5 0 vddl 0 {tb5}
E4 trim4 0 vddl 0 {tb4}
E3 trim3 0 vddl 0 {tb3}
E2 trim2 0 vddl 0 {tb2}
E1 trim1 0 vddl 0 {tb1}
E0 trim0 0 vddl 0 {tb0}
.ends trim_word
