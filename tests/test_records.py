from measure import records


def ripple_runs(root, figures):
    """Run folders of the ripple bench at tt, one a seed, each with the figures its post step printed."""
    for seed, values in figures.items():
        run = root / "spec" / "ripple" / (f"tt_sample_{seed}" if seed else "tt")
        run.mkdir(parents=True)
        (run / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return root


def test_ripple_spread_lists_each_seed_over_the_limit(tmp_path):
    root = ripple_runs(tmp_path, {
        0: {"duty_shift_pct": 0.9},
        1: {"duty_shift_pct": 0.2, "vh_ripple_mv": 0.6, "v0_ripple_mv": 0.3},
        2: {"duty_shift_pct": 0.7, "vh_ripple_mv": 1.4, "v0_ripple_mv": 0.2},
        3: {"duty_shift_pct": 0.4, "vh_ripple_mv": 0.5, "v0_ripple_mv": 0.4},
    })
    rows, notes = records.ripple_spread([root], 0.5)
    assert rows == [["tt", "3", "0.43", "0.25", "0.20", "0.70", "1.40", "0.40", "1"]]
    assert notes == ["At tt, the duty shift of seeds 2 (0.700%) exceeds 0.5%."]


def test_ripple_spread_names_a_seed_without_a_value(tmp_path):
    root = ripple_runs(tmp_path, {1: {"vh_ripple_mv": 0.6}, 2: {"duty_shift_pct": 0.1}})
    rows, notes = records.ripple_spread([root], 0.5)
    assert rows[0][1] == "2"
    assert notes == ["At tt, seeds 1 gave no duty shift."]


def test_crossings_hold_own_and_specification_rows_to_their_limits(tmp_path):
    for corner, shift, toggles in (("fs_cold_low", 0.6, 0), ("sf_hot_high", 0.2, 3)):
        for bench, text in (("ripple", f"duty_shift_pct = {shift}\n"), ("uvlo", f"toggles = {toggles}\n")):
            run = tmp_path / "spec" / bench / corner
            run.mkdir(parents=True)
            (run / "post.log").write_text(text)
    text = records.crossings("a test", tmp_path, ["ripple", "uvlo"])
    ripple = next(line for line in text.splitlines() if line.startswith("ripple_duty "))
    uvlo = next(line for line in text.splitlines() if line.startswith("uvlo_clean (own)"))
    assert "0.6 (missed)" in ripple and "0.2 " in ripple + " "
    assert "0 " in uvlo and "3 (missed)" in uvlo
