// ---------------------------------------------------------------------------
// progress.rs
// Progress of worker analyses on the parent's stderr
// ---------------------------------------------------------------------------

use std::io::{IsTerminal, Write};
use std::sync::OnceLock;
use std::time::Duration;

use indicatif::{MultiProgress, ProgressBar, ProgressStyle};

use crate::error::Result;
use crate::fail;

// ---- Progress lines --------------------------------------------------------

/// Opens every progress line a worker prints.
const MARK: &str = "runway-ibis progress";

const SPINNER: &str = "{spinner} {msg} {elapsed}";
const TICK:    Duration = Duration::from_millis(120);

/// An analysis of a worker starting or ending.
#[derive(Clone, Debug, PartialEq)]
pub enum Event {
    Started { analysis: String },
    Finished { analysis: String, seconds: f64, hit: bool },
}

fn source(hit: bool) -> &'static str {
    if hit { "cached" } else { "simulated" }
}

impl Event {
    /// The line the worker prints.
    pub fn line(&self) -> String {
        match self {
            Event::Started { analysis }                => format!("{MARK} started {analysis}"),
            Event::Finished { analysis, seconds, hit } => format!("{MARK} finished {analysis} {seconds:.3} {}", source(*hit)),
        }
    }

    /// The line the parent shows for a task.
    pub fn display(&self, label: &str) -> String {
        match self {
            Event::Started { analysis }                => format!("{label}: {analysis} started"),
            Event::Finished { analysis, seconds, hit } => format!("{label}: {analysis} {seconds:.1} s, {}", source(*hit)),
        }
    }
}

/// Reads one line of worker output. Ordinary output gives None, and a line
/// that carries the mark but does not read gives an error.
pub fn parse(line: &str) -> Result<Option<Event>> {
    let Some(rest) = line.strip_prefix(MARK).and_then(|rest| rest.strip_prefix(' ')) else {
        return Ok(None);
    };
    let garbled = || fail!("unreadable progress line '{line}'");
    if let Some(analysis) = rest.strip_prefix("started ") {
        if analysis.trim().is_empty() {
            return Err(garbled());
        }
        return Ok(Some(Event::Started { analysis: analysis.to_string() }));
    }
    let fields = rest.strip_prefix("finished ").ok_or_else(garbled)?;
    let mut words = fields.rsplitn(3, ' ');
    let (Some(how), Some(seconds), Some(analysis)) = (words.next(), words.next(), words.next()) else {
        return Err(garbled());
    };
    let hit = match how {
        "cached"    => true,
        "simulated" => false,
        _           => return Err(garbled()),
    };
    let seconds: f64 = seconds.parse().map_err(|_| garbled())?;
    if !seconds.is_finite() || seconds < 0.0 || analysis.trim().is_empty() {
        return Err(garbled());
    }
    Ok(Some(Event::Finished { analysis: analysis.to_string(), seconds, hit }))
}

/// Prints a progress line on the worker's stderr. A failed write is dropped,
/// since progress is display only and must never end a session.
pub fn announce(event: &Event) {
    let _ = writeln!(std::io::stderr().lock(), "{}", event.line());
}

// ---- Display ---------------------------------------------------------------

enum Output<'a> {
    Plain,
    Terminal(MultiProgress),
    Lines(&'a (dyn Fn(&str) + Sync)),
}

/// Where the parent shows the progress of its tasks.
pub struct Progress<'a> {
    output: Output<'a>,
}

impl<'a> Progress<'a> {
    /// Hands each line, as plain mode would print it, to the sink.
    pub fn lines(sink: &'a (dyn Fn(&str) + Sync)) -> Self {
        Progress { output: Output::Lines(sink) }
    }

    /// Shows the progress of one task until the result is dropped.
    pub fn task(&self, label: &str) -> TaskProgress<'_> {
        let spinner = match &self.output {
            Output::Terminal(bars) => {
                let spinner = bars.add(ProgressBar::new_spinner());
                if let Ok(style) = ProgressStyle::with_template(SPINNER) {
                    spinner.set_style(style);
                }
                spinner.set_message(label.to_string());
                spinner.enable_steady_tick(TICK);
                Some(spinner)
            }
            _ => None,
        };
        TaskProgress { progress: self, label: label.to_string(), spinner }
    }
}

/// The process's own progress on stderr, spinners on a terminal and plain
/// lines otherwise. It is shared so that tasks run from several threads
/// draw on one set of spinners.
pub fn stderr() -> &'static Progress<'static> {
    static SHARED: OnceLock<Progress<'static>> = OnceLock::new();
    SHARED.get_or_init(|| {
        let output = if std::io::stderr().is_terminal() { Output::Terminal(MultiProgress::new()) } else { Output::Plain };
        Progress { output }
    })
}

// ---- Task ------------------------------------------------------------------

/// Progress of one running task.
pub struct TaskProgress<'a> {
    progress: &'a Progress<'a>,
    label: String,
    spinner: Option<ProgressBar>,
}

impl TaskProgress<'_> {
    pub fn event(&self, event: &Event) {
        match (&self.spinner, event) {
            (Some(spinner), Event::Started { analysis }) => {
                spinner.set_message(format!("{}: {analysis}", self.label));
                spinner.reset_elapsed();
            }
            _ => self.show(&event.display(&self.label)),
        }
    }

    /// Reports a worker that ended with an error, by the message's first line.
    pub fn failed(&self, message: &str) {
        let first = message.lines().next().unwrap_or("");
        self.show(&format!("{}: worker failed, {first}", self.label));
    }

    fn show(&self, text: &str) {
        match &self.progress.output {
            Output::Plain          => eprintln!("{text}"),
            Output::Terminal(bars) => drop(bars.println(text)),
            Output::Lines(sink)    => sink(text),
        }
    }
}

impl Drop for TaskProgress<'_> {
    fn drop(&mut self) {
        if let Some(spinner) = &self.spinner {
            spinner.finish_and_clear();
        }
    }
}

#[cfg(test)]
mod tests {
    use super::{parse, Event};

    fn finished(seconds: f64, hit: bool) -> Event {
        Event::Finished { analysis: "iv_low_main".into(), seconds, hit }
    }

    #[test]
    fn lines_read_back_as_printed() {
        let started = Event::Started { analysis: "iv_low_main".into() };
        assert_eq!(started.line(), "runway-ibis progress started iv_low_main");
        assert_eq!(finished(12.4, true).line(), "runway-ibis progress finished iv_low_main 12.400 cached");
        assert_eq!(finished(0.25, false).line(), "runway-ibis progress finished iv_low_main 0.250 simulated");
        for event in [started, finished(12.4, true), finished(0.25, false)] {
            assert_eq!(parse(&event.line()), Ok(Some(event.clone())));
        }
    }

    #[test]
    fn display_names_the_task_and_the_source() {
        assert_eq!(Event::Started { analysis: "dc_low".into() }.display("typ round 0"), "typ round 0: dc_low started");
        assert_eq!(finished(12.43, true).display("typ round 0"), "typ round 0: iv_low_main 12.4 s, cached");
        assert_eq!(finished(3.0, false).display("playback min"), "playback min: iv_low_main 3.0 s, simulated");
    }

    #[test]
    fn ordinary_output_is_no_progress_and_garbled_lines_are_errors() {
        for line in ["", "runway-ibis: loading failed", "stdout No. of Data Rows : 5", "runway-ibis progressive"] {
            assert_eq!(parse(line), Ok(None), "{line}");
        }
        for line in [
            "runway-ibis progress started ",
            "runway-ibis progress paused dc",
            "runway-ibis progress finished dc",
            "runway-ibis progress finished dc 1.000",
            "runway-ibis progress finished dc twelve cached",
            "runway-ibis progress finished dc 1.000 maybe",
            "runway-ibis progress finished dc NaN cached",
            "runway-ibis progress finished dc -1 simulated",
        ] {
            assert!(parse(line).is_err(), "{line}");
        }
    }
}
