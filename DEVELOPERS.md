# Developer guide

This guide says how code, documents and tests are written in entrysync. It is meant for the
team's own developers, who are expected to know Python, SPICE and the PDK. Code and documents
should read as if the chip team wrote them for its own members. Everything is written in
English.

## Code

Most code needs no comment. Names, small functions and blank lines between steps should carry
the meaning, and a comment is added only where they cannot. Comments are few and written in
lower case. About three quarters of them are bare labels of two to five words that name the step
below them, such as `# pins` or `# flatten the schematic`. The rest explain what an experienced
engineer would not expect, which is a hazard, a workaround or an unusual value. Such a comment
states the action first and the reason after it, as in the cdl writer's
`# write it as read, so the guard refuses it by its line instead of dropping it`.

A Python file starts with its imports. There are no file headers, no ruled lines of dashes or
equals signs, and no module docstring that summarises the ports, options, steps or tests of a
file. A comment never points at the plan or at the specification. What a reader needs to know
about a command, a file format or a method is written in the documents in doc/ instead.

A function gets a docstring only where its purpose is not obvious from its name and signature,
and the docstring is one short line. Exception classes need no docstring.

New names are made of whole words, such as `length`, `placement` and `access_points`, not `len`,
`plc` or `ap`. The customary abbreviations of the field (CDL, LEF, GDS, LVS, DRC and the rule
names of the PDK) count as whole words.

A change of style never changes behaviour. Logic, the names of public functions and the error
messages that tests match stay as they are unless the change is meant to alter them.

## Documents

The documents in doc/ and the README form a brief reference manual, written in natural
sentences under the usual headings. The design is described first, and normal operation is
described before special cases. Ports, fields, commands and results are given in tables. Each
number needed for verification is given once, in the document where it belongs, and other
documents refer to it.

Facts are not strung together with dashes, colons or semicolons. A sentence carries one or two
facts, and the next fact gets the next sentence. The English is the ordinary English of
engineering, so the passive voice, "must", "note that" and "because" are all welcome. The
customary term is used, such as testbench, PDK and asserted.

A figure in a document names the run that made it, by the commit and date of the run or by the
command and its input. Another document is cited by its title and section, such as "the plan,
Section 5" or "Physical Verification and Post-Layout Simulation, §16.3", never by its file
name. The plan is "entrysync: architecture", kept beside the project. No document says that a
person did what was done, and "verified" or "reviewed" is written only where that was done in
full.

## Tests

Every check or measurement that the project writes has a pytest test in tests/. A test of a
limit includes a case just past the limit, and a test of a derivation that picks the worst,
least or greatest of several values gives unequal values in both orders, so that each term is
seen to bind. A missing input and a garbled input must each fail with an error that names the
problem, and the test checks that it does.

Inputs written for the tests are kept in tests/cases/, and files that come from elsewhere are
kept in tests/fixtures/. Each is committed. Note that .gitignore hides files ending in .spef,
.def and .log, so a fixture must either be named otherwise or be added with `git add -f`. GDS
files are never committed, so a test that needs a layout draws it with klayout.db into a
temporary folder.

A planted fault is a patch or a script in tests/faults/ that a [[fault]] entry of the sign-off
configuration applies to a copy of the project. The first lines of the patch or script say that
it is a deliberate test bug and what it breaks. Its build remakes only what the fault touches.

## Generated files

A generated file that is committed, such as a CDL under cells/ or a LEF under lef/, is
committed together with the generator that made it, and its first lines say that it is
generated, by which command and from which sources, and that it must not be edited. It is
made again with `make views` after any change that moves it, and the result is committed with
the change. CI never writes a committed file, so the `rebuilt` check of `signoff` compares two
different files.
