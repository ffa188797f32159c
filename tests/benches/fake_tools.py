import stat


# A program NAME in tmp_path/bin that runs the shell lines given, for tests of
# the scripts that call signoff or ngspice; returns the folder for PATH.
def fake_tool(tmp_path, name, *lines):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / name
    fake.write_text("#!/bin/sh\n" + "\n".join(lines) + "\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    return bin_folder
