# ----------------------------------------------------------------------------
# conftest.py: shared command-line helpers of the measure tests
# ----------------------------------------------------------------------------

import pytest

from measure import cli


@pytest.fixture(autouse=True)
def no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


@pytest.fixture
def figures(capsys):
    """Run the command and return its figures, failing on any error."""
    def run(*argv):
        code = cli.main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        assert code == 0, captured.err
        return {name: float(value) for name, value in
                (line.split(" = ") for line in captured.out.splitlines())}
    return run


@pytest.fixture
def refused(capsys):
    """Run the command, expect a refusal and return its message."""
    def run(*argv):
        code = cli.main([str(arg) for arg in argv])
        captured = capsys.readouterr()
        assert code == 2
        assert captured.out == ""
        return captured.err
    return run
