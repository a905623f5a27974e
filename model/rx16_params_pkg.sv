// rx16 model: the corner's parameters, from rx16_params.svh on the include path.
package rx16_params_pkg;
`include "rx16_params.svh"
endpackage
