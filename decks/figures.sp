* Uxtri run-time figures for {kit} at {corner}, as the netlist reads them from .params
* The session's control block sets these .params from figures it measured, resets this circuit
* (it has no models, so that is quick) and copies the values into the session circuit with
* alter, the same doubles that .params of the session circuit gave before. Per cell: each load
* of the steps as the index less the written Z capacitance, with the floor of decks/fixture.sp,
* and the disable check's holding resistor. Nothing here is simulated.
{figures}
.end
