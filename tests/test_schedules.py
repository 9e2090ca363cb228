import json
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def reads(bench):
    schedule = json.loads((ROOT / "bench" / f"{bench}.schedule.json").read_text())
    return schedule["reads"], schedule


def test_walking_bit_gives_every_word_its_own_bit():
    walk, _ = reads("func_walk")
    fast = [read for read in walk if read["mode"] == "fast"][:16]
    assert [read["address"] for read in fast] == list(range(16))
    assert [read["expect"] for read in fast] == [1 << address for address in range(16)]


def test_walk_ends_on_a_fast_read_at_the_first_ready():
    walk, schedule = reads("func_walk")
    assert len(schedule["first_ready"]) == 1
    assert schedule["first_ready"][0]["edge"] == walk[-1]["edge"]
    assert walk[-1]["mode"] == "fast"
    assert schedule["clock_stops"]


def test_function_benches_read_both_patterns_and_the_shared_cycle():
    for bench in ("func_fast", "func_lp"):
        bench_reads, schedule = reads(bench)
        assert len(bench_reads) * 16 >= 528
        words = {(read["address"], read["expect"]) for read in bench_reads}
        assert (0, 0x5555) in words and (0, 0xAAAA) in words
        assert (1, 0xAAAA) in words and (1, 0x5555) in words
