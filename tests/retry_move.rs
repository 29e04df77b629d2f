// One point at every retry's placement, run in a session of this test process. A process holds
// at most one ngspice session, so this file keeps a single case.

mod common;

use aleff::kit::Kit;
use aleff::ladder;
use aleff::ngspice::Session;
use aleff::record::{PointRecord, PointSpec};
use aleff::stimulus::{self, Job, Stimulus};
use aleff::sweep;

#[test]
fn retry_move_keeps_the_measured_values() {
    let dir = common::scratch("retry-move", "dffhqnx3");
    let (deck, corner) = common::corner_deck(&dir, "DFFHQNx3_ASAP7_75t_R", "flop_clk_to_q.sp", "tt_0p60v", "qn");
    let kit = Kit::from_env().unwrap();
    let job = Job {
        id: "retry-move".into(),
        cell: "DFFHQNx3_ASAP7_75t_R".into(),
        corner: corner.name.clone(),
        vdd: corner.vdd,
        settle_factor: stimulus::settle_factor(&corner.process, corner.vdd, corner.temp),
        deck: deck.clone(),
        run_dir: dir.clone(),
        osdi: kit.osdi(),
        thresholds: kit.header("SEQ", &corner.process).unwrap().thresholds,
        stimulus: Stimulus::Flop { clock: "CLK".into(), data: "D".into(), output: "QN".into(), inverting: true },
        points: Vec::new(),
        point_limit_multiple: stimulus::POINT_LIMIT_MULTIPLE,
        first_rung: 2,
        cache: None,
        settle_scale: 1.0,
        mismatch: None,
        constraint: None,
    };

    // the point of the fourth review, which passes at rung 2 on its first run
    let point = PointSpec { slew_ps: 56.6, load_ff: 65.2 };
    let session = Session::start(&dir.join("ngspice.log"), &job.osdi).unwrap();
    session.load_circuit(&std::fs::read_to_string(&deck).unwrap()).unwrap();
    let records: Vec<PointRecord> =
        (0..=ladder::retries(2)).map(|retry| sweep::run_point(&session, &job, &point, 2, retry).unwrap()).collect();

    let first = &records[0];
    assert_eq!(first.edges.len(), 2);
    for (retry, record) in records.iter().enumerate() {
        assert_eq!(record.retries, retry);
        for (a, b) in record.edges.iter().zip(&first.edges) {
            assert_eq!((a.output_edge, &a.side), (b.output_edge, &b.side));
            for (what, moved, unmoved) in [("delay", a.delay_ps, b.delay_ps), ("slew", a.slew_ps, b.slew_ps)] {
                let relative = (moved - unmoved).abs() / unmoved.abs();
                println!("retry {retry} {} {what}: {moved:.6} ps against {unmoved:.6} ps, {relative:.2e} relative", a.output_edge);
                assert!(relative <= 1e-4, "retry {retry} {} {what}: {moved} ps against {unmoved} ps", a.output_edge);
            }
        }
    }
}
