from measure.bench import supply_lines


def test_en_follows_the_supply():
    # en held at the starting supply while vdd moves would leave pg's pull-up partly on
    assert supply_lines(1.3) == ["alter vdd dc=1.3", "alter vload dc=1.3", "alter ven dc=1.3"]
    assert supply_lines(1.98)[-1] == "alter ven dc=1.98"
