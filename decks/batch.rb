# encoding: UTF-8
# zicel batch driver: one KLayout process runs a DRC or LVS script (a kit deck as the kit
# ships it, or one of ours) once per job, so that KLayout's start-up and the script's
# loading are paid once for many runs.
#
#   klayout -b -r decks/batch.rb -rd script=DECK.lvs|DECK.drc -rd jobs=JOBS.json
#
# JOBS.json: a list of jobs; each is {"globals": {name: value, ...}, "status": FILE}.
# Before a job runs, every global named by any job is set: to the job's value (a string,
# as `-rd name=value` would give it) or to nil where the job names none, so nothing
# carries over from the job before. The script then runs through RBA::Macro, as
# `klayout -b -r DECK` runs it (its DSL interpreter, its `# %include` lines).
# After each job its STATUS file is written: {"done": true} or {"done": false, "error":
# the exception's class and message}. A job that raises does not stop the others.
# Exit status: 0 when every job ran to its end (whatever its verdict), 1 when one did
# not, 2 on bad input.
require "json"

def fail_input(msg)
  STDERR.puts "batch.rb: #{msg}"
  exit 2
end

fail_input("missing -rd script=...") if $script.to_s.empty?
fail_input("missing -rd jobs=...") if $jobs.to_s.empty?
fail_input("no such script #{$script}") unless File.file?($script)
fail_input("no such job list #{$jobs}") unless File.file?($jobs)
begin
  jobs = JSON.parse(File.read($jobs))
rescue JSON::ParserError => e
  fail_input("#{$jobs} is not JSON: #{e.message.lines.first.to_s.strip}")
end
fail_input("#{$jobs} holds no list of jobs") unless jobs.is_a?(Array) && !jobs.empty?
names = []
jobs.each_with_index do |j, k|
  unless j.is_a?(Hash) && j["globals"].is_a?(Hash) && j["status"].is_a?(String) && !j["status"].empty?
    fail_input("job #{k} of #{$jobs} needs 'globals' (an object) and 'status' (a file)")
  end
  j["globals"].each do |n, v|
    fail_input("job #{k}: global #{n.inspect} is not a plain name") unless n =~ /\A[a-z_][a-z0-9_]*\z/
    fail_input("job #{k}: global #{n} is not a string") unless v.nil? || v.is_a?(String)
    names << n unless names.include?(n)
  end
end

failed = 0
jobs.each_with_index do |j, k|
  names.each { |n| eval("$#{n} = j['globals'][n]") }
  t0 = Time.now
  status = { "done" => true }
  begin
    RBA::Macro::new($script).run
  rescue Exception => e     # the script's own error() raises; SystemExit too: the job is not done
    status = { "done" => false, "error" => "#{e.class}: #{e.message.lines.first.to_s.strip}" }
    failed += 1
  end
  status["seconds"] = (Time.now - t0).round(2)
  File.write(j["status"], JSON.generate(status) + "\n")
  STDOUT.puts "batch.rb: job #{k + 1}/#{jobs.size} #{status['done'] ? 'done' : 'FAILED ' + status['error']}"
end
exit(failed > 0 ? 1 : 0)
