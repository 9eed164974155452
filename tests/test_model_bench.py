import dataclasses

from duiramp import model_bench
from duiramp.model import BlockParameters


def test_a_loop_whose_ramps_never_finish_reads_the_floor():
    params = BlockParameters.ideal("fast")
    slow = [slope / 100 for slope in params.slope_p_v_per_s]
    dead = dataclasses.replace(params, slope_p_v_per_s=slow, slope_n_v_per_s=slow)
    figure, result = model_bench.sndr(dead, noise=False)
    assert figure == model_bench.NO_TONE_DB
    assert result.timeouts.sum() > 0

    figure, _ = model_bench.sndr(params, noise=False)
    assert 65 < figure < 75
